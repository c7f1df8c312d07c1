* ============================================================================
* nosdl_cell.spice    zero-sensitive 7T SRAM cell
* ============================================================================
* Provisional first cut, to be replaced by the sized cell.

.subckt nosdl_cell DL RWL WWL WSB VDDA VSS
XP1 A  B   VDDA VDDA sg13_lv_pmos w=0.15u l=0.40u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XN1 A  B   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u
XP2 B  A   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XN2 B  A   T    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XN3 T  WSB VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XN4 DL WWL B    VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u
XN5 DL RWL B    VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=6.80e-14 ad=6.80e-14 ps=1.08u pd=1.08u
.ends nosdl_cell
