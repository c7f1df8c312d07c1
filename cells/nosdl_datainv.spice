* ============================================================================
* nosdl_datainv.spice    DIN input inverter of one column
* ============================================================================

* The output runs from the macro edge to the write driver at the foot of the
* column, about 20 um at 0.2 fF/um for minimum Metal2 with neighbours.

.subckt nosdl_datainv IN OUT VDD VSS
XP    OUT   IN    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ 5 fF of wire and gates, DL has all of P0
XN    OUT   IN    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum

* input wire to the write driver
CWIRE OUT VSS 4f
.ends nosdl_datainv
