* ============================================================================
* nosdl_ctrlbuf_precharge.spice    bank precharge line, held off for writes
* ============================================================================

* Serves PRE_N in the bank, per column the 0.30 um DL precharge and the
* 0.15 um HI precharge. The precharge turns on only once the write drivers'
* enable WDEN_N is back high at the end of a write: the bank's DL precharge
* is twice the macro's, and with the plain buffer it drew about 25 fF a
* written 1 through the drivers still holding DL low. The line itself is
* drawn in the columns and extracted with them, so only the stub from the
* buffer to the first column is placed here.

.subckt nosdl_ctrlbuf_precharge PRE_N WDEN_N OUT VDD VSS
* complement of PRE_N
XPI   PRE    PRE_N  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ light load on the controller
XNI   PRE    PRE_N  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of XPI

* NAND of the precharge request and the drivers' release
XPA   NA     PRE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ precharge off fast at P0 and P1
XPB   NA     WDEN_N VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, one more gate on WDEN_N
XNA   NA     PRE    NS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XNB   NS     WDEN_N VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series

* two inverters to the line
XP1   MID    NA     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u
XN1   MID    NA     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XP2   OUT    MID    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ precharge off ahead of RWL at slow
XN2   OUT    MID    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P2, restore need not be fast

* stub to the columns
CWIRE OUT VSS 2f
.ends nosdl_ctrlbuf_precharge
