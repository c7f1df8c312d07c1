* ============================================================================
* nosdl_precharge.spice    data line precharge
* ============================================================================

.subckt nosdl_precharge LINE PRE_N VDDA
* Minimum width restores 45 fF from 0 V to within 10 mV in 3.0 ns at slow.
* A wider device only speeds the restore that the sense amplifier must outrun.
XP1 LINE PRE_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
.ends nosdl_precharge
