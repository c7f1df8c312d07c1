* ============================================================================
* nosdl_replica_rwl.spice    scaled copy of a group-7 read wordline path
* ============================================================================

* The gate chain of the row that reads last (group gate, row NAND2, RWL
* driver). Each driver and the line that it drives are cut to 0.196 of the
* data path's, the current of a 0.20/0.15 um PMOS over that of the 1.00 um
* driver, which holds within 6% over the five corners where a 0.20/0.13 um
* device strays by 9%. The row NAND2 is near minimum and stays full size,
* and the group gate's stack is cut to 0.20 um (0.77 of its current, within
* 1%), so both NAND2 outputs carry the missing driver gates as MOS
* capacitors. SEL takes the place of the row's A[2:0] line.

* The replica RWL rises within 4 ps of a full-size copy at slow and typical,
* 8 ps ahead of it at sf, and 12 ps and 24 ps behind it at fast and fs,
* where the narrow PMOS is weakest.

.subckt nosdl_replica_rwl RWLEN SEL RWL VDD VSS

* group gate, select tied on
XPA0  NR    VDD     VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as nosdl_group
XPA1  NR    RWLEN   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as nosdl_group
XNA1  NR    RWLEN   NA0   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ 0.77 of the 0.30 um stack
XNA0  NA0   VDD     VSS   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ 0.77 of the 0.30 um stack
XPB   SEG   NR      VDD   VDD  sg13_lv_pmos w=0.20u l=0.15u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ 0.196 of 1.00 um
XNB   SEG   NR      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, fall is not timed
XPBC  VDD   NR      VDD   VDD  sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u  $ with XPB, 0.77 of the driver's gate
XNBC  VSS   NR      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ with XNB, 0.77 of the driver's gate

* Segment load, 0.196 of group 7's 51.3 fF of wire (decoder estimate at
* 0.17 fF/um) and of the RWLEN_G inputs of its eight row drivers at 0.51 fF
* each, less this copy's own NAND2 input, and trimmed by 0.5 fF so that the
* replica RWL rises with that of a full-size copy at slow
CSEG  SEG   VSS  9.8f

* row NAND2
XPC0  NRWL  SEL     VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as nosdl_rowdrv64
XPC1  NRWL  SEG     VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as nosdl_rowdrv64
XNC1  NRWL  SEG     NC0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as nosdl_rowdrv64
XNC0  NC0   SEL     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as nosdl_rowdrv64

* RWL driver
XPD   RWL   NRWL    VDD   VDD  sg13_lv_pmos w=0.20u l=0.15u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ 0.196 of 1.00 um
XND   RWL   NRWL    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, ends the read of RDL
XPDC  VDD   NRWL    VDD   VDD  sg13_lv_pmos w=0.77u l=0.13u ng=1 as=0.2618p ad=0.2618p ps=2.22u pd=2.22u  $ with XPD, the driver's gate
XNDC  VSS   NRWL    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ with XND, the driver's gate

* RWL load, 0.196 of a row's 16 bank columns at 1.33 fF each (pin charge of
* the extracted bank column at typical), less the replica cell's N5 gate
CRWL  RWL   VSS  3.95f
.ends nosdl_replica_rwl
