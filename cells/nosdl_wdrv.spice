* ============================================================================
* nosdl_wdrv.spice    tri-stated inverter-pair write driver
* ============================================================================

.subckt nosdl_wdrv DL DINB WDEN PRE_N VDD VSS

* Enable, WDEN and the buffered PRE_N, so the driver never fights the precharge
* enb is the only node that switches on a write of 0 with DIN unchanged.
XPE1  enb    WDEN   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, light WDEN line
XPE2  enb    PRE_N  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, light PRE_N line
XNE1  enb    WDEN   e1     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ enable has all of P0
XNE2  e1     PRE_N  VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* First inverter
XPI   din    DINB   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ drives only XPT2
XNI   din    DINB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Pull-down gate, NOR of enb and DINB, high only for an enabled write of 1
* The DINB device is on top, so the inner node does not follow enb on writes of 0.
XPG1  g1     DINB   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPG2  pd     enb    g1     VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNG1  pd     enb    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNG2  pd     DINB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Second stage, tri-stated
* A write of 0 finds DL precharged, so the pull-up only holds it.
XPT1  t1     enb    VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPT2  DL     din    t1     VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XND   DL     pd     VSS    VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u  $ write of 1 at sf and fast
.ends nosdl_wdrv
