* ============================================================================
* nosdl_datainv.spice    DIN input inverter of one column
* ============================================================================

* The output runs from the macro edge to the write driver at the foot of the
* column, about 20 um at 0.2 fF/um for minimum Metal2 with neighbours.

.subckt nosdl_datainv IN OUT VDD VSS
XP    OUT   IN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ one write driver input and 4 fF wire
XN    OUT   IN    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P

* input wire to the write driver
CWIRE OUT VSS 4f
.ends nosdl_datainv
