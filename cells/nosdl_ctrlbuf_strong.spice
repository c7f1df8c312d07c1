* ============================================================================
* nosdl_ctrlbuf_strong.spice    buffer of the SE line
* ============================================================================

* Serves SE (16 sense amplifiers, about 50 fF). PRE_N has a lighter buffer
* of its own, because its precharge gates need no fast edge. The wire
* crosses 16 columns of 3 um, about 50 um at 0.2 fF/um for minimum Metal2
* with neighbours.

.subckt nosdl_ctrlbuf_strong IN OUT VDD VSS
XP1   MID   IN    VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u  $ a fanout of 3 to the output stage
XN1   MID   IN    VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ half of P1
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.68u pd=4.68u  $ 80 fF line in about 0.1 ns
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ half of P2

* line wire
CWIRE OUT VSS 10f
.ends nosdl_ctrlbuf_strong
