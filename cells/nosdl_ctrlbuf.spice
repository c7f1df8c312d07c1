* ============================================================================
* nosdl_ctrlbuf.spice    buffer of a light control line
* ============================================================================

* Serves RWLEN, WSEN and WWLEN (16 row driver NAND2 inputs, about 18 fF)
* and WDEN (16 write driver enables). The wire crosses 16 rows or 16
* columns, about 45 um at 0.2 fF/um for minimum Metal2 with neighbours.

.subckt nosdl_ctrlbuf IN OUT VDD VSS
XP1   MID   IN    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ input load of one kit gate
XN1   MID   IN    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P1
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=1.60u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u  $ 30 fF line in about 0.1 ns
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u  $ half of P2

* line wire
CWIRE OUT VSS 9f
.ends nosdl_ctrlbuf
