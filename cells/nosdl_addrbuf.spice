* ============================================================================
* nosdl_addrbuf.spice    true and complement of one address bit
* ============================================================================

* Each of AT and AC reaches the NAND4 of 8 row drivers. The wire runs the
* height of 16 rows (about 16 x 2.5 um plus taps, 45 um) at about 0.2 fF/um
* for minimum Metal2 with neighbours, so 9 fF is placed on each line.

.subckt nosdl_addrbuf A AT AC VDD VSS

* complement
XP1   AC    A     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ line of 8 NAND4 inputs and 9 fF wire
XN1   AC    A     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P1, equal edges

* true
XP2   AB    A     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ drives only P3 and N3
XN2   AB    A     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XP3   AT    AB    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ same line as AC
XN3   AT    AB    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P3

* address line wire
CAT AT VSS 9f
CAC AC VSS 9f
.ends nosdl_addrbuf
