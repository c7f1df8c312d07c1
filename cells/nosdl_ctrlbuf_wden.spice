* ============================================================================
* nosdl_ctrlbuf_wden.spice    write driver enable line across the columns
* ============================================================================

* WDEN_N = NAND(WDEN, PRE_N), made here once rather than in each column, so
* that a write of 0 with DIN unchanged switches only this line and the three
* enable gates of each driver (0.15 um each). PRE_N keeps the drivers off
* whenever the precharge is on, after a reset too. The line itself is drawn
* in the columns and extracted with them, so only the stub from the buffer
* to the first column is placed here.

.subckt nosdl_ctrlbuf_wden WDEN PRE_N OUT VDD VSS
* NAND of the two controller outputs
XPA   NA    WDEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ light load on the controller
XPB   NA    PRE_N VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ light load on the controller
XNA   NA    WDEN  NS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XNB   NS    PRE_N VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
* Two inverters to the line, active low like the NAND
XP1   MID   NA    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u
XN1   MID   NA    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ drivers off at the fall of WDEN, ahead of the precharge's restore
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ enable has all of P0

* stub to the columns
CWIRE OUT VSS 2f
.ends nosdl_ctrlbuf_wden
