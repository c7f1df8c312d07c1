* ============================================================================
* nosdl_ctrlbuf_precharge.spice    bank precharge line, held off for writes
* ============================================================================

* Serves PRE_N in the bank, per column the 0.30 um DL precharge and the
* 0.15 um HI precharge. The precharge turns off through two stages, as the
* macro's line does, but turns on only once the write drivers' enable WDEN_N
* is back high at the end of a write, and the bank's WDEN buffer waits for
* this line in turn at the start of a write. With the macro's plain buffers
* the bank's wider precharge drew through drivers holding DL low. The line
* itself is drawn in the columns and extracted with them, so only the stub
* from the buffer to the first column is placed here.

.subckt nosdl_ctrlbuf_precharge PRE_N WDEN_N OUT VDD VSS
* drivers on
XPD   DRIVE  WDEN_N VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, one more gate on WDEN_N
XND   DRIVE  WDEN_N VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum

* NOR of PRE_N and the drivers, high only when the precharge may turn on
XPA   NA     PRE_N  NP    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ two in series
XPB   NP     DRIVE  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ two in series
XNA   NA     PRE_N  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ precharge off fast at P0 and P1
XNB   NA     DRIVE  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum

* line driver
XP2   OUT    NA     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ precharge off ahead of RWL at slow
XN2   OUT    NA     VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ as P2, precharge on early in P3 for the restore at slow

* stub to the columns
CWIRE OUT VSS 2f
.ends nosdl_ctrlbuf_precharge
