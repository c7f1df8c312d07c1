* ============================================================================
* nosdl_ctrlbuf_columns.spice    buffer of a line across the columns
* ============================================================================

* Serves PRE_N, per column the two 0.15 um precharge gates (about 0.5 fF).
* The write drivers take their enable from nosdl_ctrlbuf_wden instead. The
* line itself is drawn in the columns and extracted with them, so only the
* stub from the buffer to the first column is placed here.

.subckt nosdl_ctrlbuf_columns IN OUT VDD VSS
XP1   MID   IN    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ light load on the controller
XN1   MID   IN    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of P1
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ precharge off ahead of RWL at slow
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P2, restore need not be fast

* stub to the columns
CWIRE OUT VSS 2f
.ends nosdl_ctrlbuf_columns
