* ============================================================================
* nosdl_ctrlbuf_strong.spice    buffer of the SE line
* ============================================================================

* Serves SE, one 0.4 um foot gate in each of 16 sense amplifiers, about
* 27 fF with the line drawn in the columns. The line is extracted with the
* columns, so only the stub from the buffer to the first column is placed
* here. SE must fall sharply, because the output stage has to close before
* the precharge brings DL back past the trip point.

.subckt nosdl_ctrlbuf_strong IN OUT VDD VSS
XP1   MID   IN    VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u  $ a fanout of 3 to the output stage
XN1   MID   IN    VSS   VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u  $ half of P1
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ 30 fF line in about 0.1 ns
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u  $ half of P2

* stub to the columns
CWIRE OUT VSS 2f
.ends nosdl_ctrlbuf_strong
