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

* Delayed copy of SE, minimum NMOS for a slow rise
XPA1  sed1   SE     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNA1  sed1   SE     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPA2  sed    sed1   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNA2  sed    sed1   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Local enable, SE and its delayed copy, sized to drive about 3 fF of gates
XPN1  selb   SE     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XPN2  selb   sed    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNN1  selb   SE     n1     VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XNN2  n1     sed    VSS    VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XPS   sel    selb   VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u
XNS   sel    selb   VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.70e-13 ad=1.70e-13 ps=1.68u pd=1.68u

* Output latch set and reset, PMOS stacks gated by the latch nodes so that a
* read 1 clamp on ndl draws no static current. Open while the local enable is high.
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
