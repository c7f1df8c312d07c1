* ============================================================================
* nosdl_ctrlbuf.spice    buffer of a row enable line
* ============================================================================

* Serves RWLEN, WSEN and WWLEN, each with 16 row driver NAND2 inputs of
* 0.3 um (about 8 fF). The wire runs along the 16 rows of the drawn array,
* 70 um at 0.2 fF/um for minimum Metal2 with neighbours.

.subckt nosdl_ctrlbuf IN OUT VDD VSS
XP1   MID   IN    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ light load on the controller
XN1   MID   IN    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of P1
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ 25 fF line in about 0.15 ns at slow
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ half of P2

* line wire
CWIRE OUT VSS 14f
.ends nosdl_ctrlbuf
