* ============================================================================
* nosdl_sense.spice    zero-sensitive latch sense amplifier
* ============================================================================

.subckt nosdl_sense DL HI SE DOUT VDD VSS

* Line passes, 0.3 um so that a read 1 pulls ndl to the clamp well within P1
XPD   ndl    SE     DL     VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XPH   nhi    SE     HI     VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* Latch, NMOS at 0.2 um length for matching and PMOS at minimum to load the nodes lightly
XPL   ndl    nhi    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNL   ndl    nhi    foot   VSS  sg13_lv_nmos w=0.50u l=0.20u ng=1 as=1.70e-13 ad=1.70e-13 ps=1.68u pd=1.68u
XPR   nhi    ndl    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNR   nhi    ndl    foot   VSS  sg13_lv_nmos w=0.50u l=0.20u ng=1 as=1.70e-13 ad=1.70e-13 ps=1.68u pd=1.68u

* Latch foot, twice a latch NMOS so that it does not slow the resolution
XNF   foot   sel    VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u

* HI-side pull-down, enable on top so that its inner nodes stay discharged
* and cannot kick ndl at strobe. Its width sets the trip point near 0.75 VDD,
* and a wider device lowers the trip.
XNE   nhi    sel    s1     VSS  sg13_lv_nmos w=0.65u l=0.13u ng=1 as=2.21e-13 ad=2.21e-13 ps=1.98u pd=1.98u
XNI1  s1     ndl    s2     VSS  sg13_lv_nmos w=0.65u l=0.13u ng=1 as=2.21e-13 ad=2.21e-13 ps=1.98u pd=1.98u
XNI2  s2     ndl    VSS    VSS  sg13_lv_nmos w=0.65u l=0.13u ng=1 as=2.21e-13 ad=2.21e-13 ps=1.98u pd=1.98u

* Delayed copy of SE, three stages. The first NMOS is minimum and 0.2 um long
* so that the enable rises well after the passes are off, even on the slow SE
* edge of the macro's own buffer.
XPA1  sed1   SE     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNA1  sed1   SE     VSS    VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPA2  sed    sed1   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNA2  sed    sed1   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPA3  sedb   sed    VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNA3  sedb   sed    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* Local enable, SE passed by a transmission gate once the delayed copy is high.
* On the SE fall the gate is still open, so the enable falls with SE itself and
* the latch is off before the passes reconnect it to DL and HI. A logic gate
* here would lag SE and let HI discharge through the latch at every read 0.
XNT   sel    sed    SE     VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XPT   sel    sedb   SE     VDD  sg13_lv_pmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XNP   sel    sedb   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ holds sel low while SE is low

* Inverted enable for the output latch, SE and its delayed copy
XPN1  selb   SE     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ closes the output latch on the SE fall
XPN2  selb   sed    VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNN1  selb   SE     n1     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNN2  n1     sed    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* Output latch set and reset, PMOS stacks gated by the latch nodes so that a
* read 1 clamp on ndl draws no static current. Open while the local enable is
* high. They must overwrite the keeper at ss and -40 C, which 0.4 um did not.
XPW1  w1     selb   VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XPW2  q      ndl    w1     VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XPW3  w2     selb   VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XPW4  qb     nhi    w2     VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u

* Output latch keeper, long NMOS so that the stacks overwrite it
XPK1  q      qb     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNK1  q      qb     VSS    VSS  sg13_lv_nmos w=0.15u l=0.40u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPK2  qb     q      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNK2  qb     q      VSS    VSS  sg13_lv_nmos w=0.15u l=0.40u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Output driver for one gate and the DOUT wire
XPO   DOUT   qb     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XNO   DOUT   qb     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
.ends nosdl_sense
