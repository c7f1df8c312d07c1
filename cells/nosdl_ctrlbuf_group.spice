* ============================================================================
* nosdl_ctrlbuf_group.spice    buffer of an enable trunk to the group gates
* ============================================================================

* Serves RWLEN, WSEN and WWLEN in the bank. The trunk stays in the control
* block, where it reaches the eight group gates and, for RWLEN, the
* replica's copy of a group gate; its short wire is placed with the bank.

.subckt nosdl_ctrlbuf_group IN OUT VDD VSS
XP1   MID   IN    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ light load on the controller
XN1   MID   IN    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of P1
XP2   OUT   MID   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ nine gate inputs and 10 fF of trunk
XN2   OUT   MID   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u  $ trunk falls ahead of a new group line
.ends nosdl_ctrlbuf_group
