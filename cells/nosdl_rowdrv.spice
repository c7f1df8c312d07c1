* ============================================================================
* nosdl_rowdrv.spice    row select and wordline drivers of one row
* ============================================================================

* Row loads, with 1.7 fF per um of gate width (gate charge of a sg13_lv
* device switched 0 to 1.2 V at tt) and a row wire of 16 x 3 um at about
* 0.2 fF/um for minimum Metal2 with neighbours (9.6 fF, placed here):
*   RWL  16 read access gates,  16 x 0.2 um,  5.4 fF + 9.6 fF
*   WWL  16 write access gates, 16 x 0.8 um, 21.8 fF + 9.6 fF
*   WSB  16 tail gates,         16 x 1.0 um, 27.2 fF + 9.6 fF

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
XPS   SEL   NSEL  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ three NAND2 inputs
XNS   SEL   NSEL  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of PS

* read wordline
* The enable sits at the top of each NAND2 stack because it arrives after
* the select has settled.
XPR0  NRWL  SEL   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ pull-up of a small node
XPR1  NRWL  RWLEN VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNR1  NRWL  RWLEN NR0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ stack of 2, RWL rise path
XNR0  NR0   SEL   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as NR1
XPR   RWL   NRWL  VDD   VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=0.5100p ad=0.5100p ps=3.68u pd=3.68u  $ RWL rise in about 0.1 ns at slow
XNR   RWL   NRWL  VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ fall is not timed

* write wordline
XPW0  NWWL  SEL   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ pull-up of a small node
XPW1  NWWL  WWLEN VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNW1  NWWL  WWLEN NW0   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ stack of 2, WWL rise path
XNW0  NW0   SEL   VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ as NW1
XPW   WWL   NWWL  VDD   VDD  sg13_lv_pmos w=2.50u l=0.13u ng=1 as=0.8500p ad=0.8500p ps=5.68u pd=5.68u  $ 31 fF row, full level for the write
XNW   WWL   NWWL  VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ WWL off before the tail returns

* write select
XPT0  NWS   SEL   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ pull-up of a small node
XPT1  NWS   WSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light enable line
XNT1  NWS   WSEN  NT0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ stack of 2
XNT0  NT0   SEL   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as NT1
XPB   WS    NWS   VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u  $ drives the WSB driver gates
XNB   WS    NWS   VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ half of PB
XPT   WSB   WS    VDD   VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=0.5100p ad=0.5100p ps=3.68u pd=3.68u  $ tail back on within P0
XNT   WSB   WS    VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u  $ tail off a phase ahead of WWL

* row wire
CRWL RWL VSS 9.6f
CWWL WWL VSS 9.6f
CWSB WSB VSS 9.6f
.ends nosdl_rowdrv
