* ============================================================================
* nosdl_rowdrv64.spice    wordline drivers of one bank row
* ============================================================================

* The row is selected by one predecoded A[2:0] line and by the enables of
* its group, which arrive already gated by A[5:3]. Each row carries, per
* column, about 1.2 fF on RWL, 1.4 fF on WWL and 4.1 fF on WSB (pin charge
* of the extracted macro column at typical), as in the macro's row driver.

.subckt nosdl_rowdrv64 L RWLEN_G WWLEN_G WSEN_G RWL WWL WSB VDD VSS

* read wordline
* The enable sits at the top of each NAND2 stack because it arrives after
* the predecoded line has settled.
XPR0  NRWL  L       VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, the line runs all 64 rows
XPR1  NRWL  RWLEN_G VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light segment
XNR1  NRWL  RWLEN_G NR0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light segment
XNR0  NR0   L       VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, the line runs all 64 rows
XPR   RWL   NRWL    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ 20 fF row in about 0.2 ns at slow
XNR   RWL   NRWL    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ fall is not timed

* write wordline
XPW0  NWWL  L       VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPW1  NWWL  WWLEN_G VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XNW1  NWWL  WWLEN_G NW0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XNW0  NW0   L       VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPW   WWL   NWWL    VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u  $ 23 fF row, full level well within P1
XNW   WWL   NWWL    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ WWL off a phase before the tail returns

* write select
XPT0  NWS   L       VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPT1  NWS   WSEN_G  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XNT1  NWS   WSEN_G  NT0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XNT0  NT0   L       VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPB   WS    NWS     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ drives the WSB driver gates
XNB   WS    NWS     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ opens PT quickly as WSEN falls
XPT   WSB   WS      VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u  $ 66 fF row back within 100 mV by 2 ns at slow
XNT   WSB   WS      VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ tail off a phase ahead of WWL
.ends nosdl_rowdrv64
