* ============================================================================
* nosdl_rowdrv.spice    row select and wordline drivers of one row
* ============================================================================

* The row lines' wire is drawn in the column and extracted with it, so no
* estimate is placed here. Each row carries, per column, about 1.2 fF on RWL,
* 1.4 fF on WWL and 4.1 fF on WSB (pin charge of the extracted column at
* typical), which sets the driver sizes below.

.subckt nosdl_rowdrv S0 S1 S2 S3 RWLEN WWLEN WSEN RWL WWL WSB VDD VSS

* address NAND4
XPA0  NSEL  S0    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, keeps the address lines light
XPA1  NSEL  S1    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPA2  NSEL  S2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPA3  NSEL  S3    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XNA3  NSEL  S3    NA2   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ stack of 4, settles in well under 3 ns
XNA2  NA2   S2    NA1   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ as NA3
XNA1  NA1   S1    NA0   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ as NA3
XNA0  NA0   S0    VSS   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ as NA3

* row select
XPS   SEL   NSEL  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ three NAND2 select inputs
XNS   SEL   NSEL  VSS   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ half of PS

* read wordline
* The enable sits at the top of each NAND2 stack because it arrives after
* the select has settled.
XPR0  NRWL  SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, small node
XPR1  NRWL  RWLEN VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNR1  NRWL  RWLEN NR0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNR0  NR0   SEL   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ widest of the stack, off the enable line
XPR   RWL   NRWL  VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ 20 fF row in about 0.2 ns at slow
XNR   RWL   NRWL  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ fall is not timed

* write wordline
XPW0  NWWL  SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, small node
XPW1  NWWL  WWLEN VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNW1  NWWL  WWLEN NW0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNW0  NW0   SEL   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as NR0
XPW   WWL   NWWL  VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u  $ 23 fF row, full level well within P1
XNW   WWL   NWWL  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ WWL off a phase before the tail returns

* write select
XPT0  NWS   SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, small node
XPT1  NWS   WSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNT1  NWS   WSEN  NT0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNT0  NT0   SEL   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as NR0
XPB   WS    NWS   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ drives the WSB driver gates
XNB   WS    NWS   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of PB
XPT   WSB   WS    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ 66 fF row, tail back on early in P0
XNT   WSB   WS    VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ tail off a phase ahead of WWL
.ends nosdl_rowdrv
