* ============================================================================
* nosdl_predec_line.spice    NAND3 and driver of one predecoded line
* ============================================================================

.subckt nosdl_predec_line S0 S1 S2 L VDD VSS
XP0   N     S0    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XP1   N     S1    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XP2   N     S2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XN2   N     S2    N1    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ stack of three
XN1   N1    S1    N0    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ stack of three
XN0   N0    S0    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ stack of three
XPL   L     N     VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u  $ 73 fF A[2:0] line, settled 1.1 ns after the address at slow
XNL   L     N     VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ half of PL, old line falls ahead of the new
.ends nosdl_predec_line
