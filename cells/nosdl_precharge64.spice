* ============================================================================
* nosdl_precharge64.spice    data line precharge of a bank column
* ============================================================================

.subckt nosdl_precharge64 LINE PRE_N VDDA
* Twice the macro's width for a line of about 90 fF, which it restores to
* within 10 mV of VDDA inside the 5 ns of P3 at slow.
XP1 LINE PRE_N VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
.ends nosdl_precharge64
