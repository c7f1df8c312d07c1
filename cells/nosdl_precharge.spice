* ============================================================================
* nosdl_precharge.spice    data line precharge
* ============================================================================

.subckt nosdl_precharge LINE PRE_N VDDA
* 30 fF DL to within 10 mV of VDDA in 3 ns at slow
XP1 LINE PRE_N VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u
.ends nosdl_precharge
