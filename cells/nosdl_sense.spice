* ============================================================================
* nosdl_sense.spice    zero-switching sense amplifier with held output
* ============================================================================

.subckt nosdl_sense DL HI SE DOUT VDD VSS

* Deciding gate, DL against HI
* The PMOS runs from HI, which is precharged with DL by the same device, so a
* read of 0 leaves it at zero gate drive and nothing in the amplifier moves.
* The long NMOS puts the trip high and keeps the crowbar current small while
* the precharge restores DL in P3.
XPX   x      DL     HI     VDD  sg13_lv_pmos w=0.40u l=0.15u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u  $ 0.06 um2 for matching
XNX   x      DL     VSS    VSS  sg13_lv_nmos w=0.15u l=1.00u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ weak and long, trip near 0.7 VDD

* Decision restored to full swing
* x rises only as far as HI, which the 16 deciding gates pull down on a read
* of 1, so the set stack is driven from a second inverter on VDD.
XPY   xb     x      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, x draws on HI
XNY   xb     x      VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum
XPZ   xx     xb     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ set gate
XNZ   xx     xb     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum

* Output latch
* The stacks overturn it by width. Its PMOS are short, so that a read of 0
* lifts qb quickly once the reset stack has pulled q down.
XPQ   q      qb     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum
XNQ   q      qb     VSS    VSS  sg13_lv_nmos w=0.30u l=0.20u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ 0.06 um2 for matching
XPQB  qb     q      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum
XNQB  qb     q      VSS    VSS  sg13_lv_nmos w=0.30u l=0.20u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ 0.06 um2 for matching

* Set, reset and the SE foot
* DL is settled long before SE, so the stack that turns on pulls a node that
* already holds the answer unless the data has changed.
XNS   qb     xx     foot   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ read of 1, four times XPQB
XNR   q      xb     foot   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ read of 0, as XNS
XNE   foot   SE     VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ the only SE gate, 1 fF

* Output driver for one gate and the DOUT wire
XPO   DOUT   qb     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XNO   DOUT   qb     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
.ends nosdl_sense
