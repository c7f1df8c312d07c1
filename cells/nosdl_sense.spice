* ============================================================================
* nosdl_sense.spice    zero-sensitive latch sense amplifier
* ============================================================================

.subckt nosdl_sense DL HI SE DOUT VDD VSS

* Line passes, 0.3 um so that a read 1 pulls ndl to the clamp well within P1
XPD   ndl    SE     DL     VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XPH   nhi    SE     HI     VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* Latch, NMOS at 0.2 um length for matching and 1 um wide to pull a wired node
* down within 0.1 ns at slow, PMOS at minimum to load the nodes lightly
XPL   ndl    nhi    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNL   ndl    nhi    foot   VSS  sg13_lv_nmos w=1.00u l=0.20u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XPR   nhi    ndl    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNR   nhi    ndl    foot   VSS  sg13_lv_nmos w=1.00u l=0.20u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u

* Latch foot. SE at the bottom cuts the latch and the HI-side pull-down as SE
* falls, so they are off before the passes reconnect the latch to DL and HI.
XNF   foot   sel    ft     VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.80e-13 ad=6.80e-13 ps=4.68u pd=4.68u  $ with XNF0, twice a latch NMOS in series
XNF0  ft     SE     VSS    VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.80e-13 ad=6.80e-13 ps=4.68u pd=4.68u

* HI-side pull-down, enable on top so that its inner nodes stay discharged
* and cannot kick ndl at strobe. Its width sets the trip point near 0.75 VDD,
* and a wider device lowers the trip.
XNE   nhi    sel    s1     VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XNI1  s1     ndl    s2     VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XNI2  s2     ndl    ft     VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u

* Local enable, SE delayed by an inverter pair and skewed for its rise. It
* falls late, which the SE device in the foot covers.
XPA1  sed1   SE     VDD    VDD  sg13_lv_pmos w=0.15u l=0.30u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ weak and long, SE fall only
XNA1  sed1   SE     VSS    VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.80e-13 ad=6.80e-13 ps=4.68u pd=4.68u  $ switches early on the slow SE edge
XPA2  sel    sed1   VDD    VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u  $ foot and pull-down gates in about 0.1 ns at slow
XNA2  sel    sed1   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ SE fall only

* Inverted enable for the output latch. SE reaches it directly, so the output
* latch closes as SE falls, before the passes reconnect the latch nodes to
* lines that the other columns' read 0 may have pulled down.
XPB1  selb   SE     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ closes the output latch in one gate delay
XPB2  selb   sel    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNB1  selb   sel    nb     VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u  $ opens the output latch before the latch resolves
XNB2  nb     SE     VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u

* Output latch, a NAND pair set low-active by the latch nodes. The set stacks
* open only with the enable, so a read 1 clamp on ndl draws no static current.
* The node that sets one side cuts the pull-down under it, so nothing fights
* the set, and selb closes that pull-down again while the latch holds.
XPW1  w      selb   VDD    VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u  $ shared, q and qb in about 0.15 ns at slow
XPW2  q      ndl    w      VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u
XPK1  q      qb     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ holding only, light load on q
XNK1  q      qb     k1     VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u  $ qb falls within 0.1 ns of q
XNS1  k1     ndl    VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XNH1  k1     selb   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ holding only
XPW3  qb     nhi    w      VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u
XPK2  qb     q      VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ holding only, light load on qb
XNK2  qb     q      k2     VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XNS2  k2     nhi    VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u
XNH2  k2     selb   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ holding only

* Output driver for one gate and the DOUT wire
XPO   DOUT   qb     VDD    VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08u pd=3.08u  $ one gate and the DOUT wire
XNO   DOUT   qb     VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
.ends nosdl_sense
