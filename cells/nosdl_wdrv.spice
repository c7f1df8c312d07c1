* ============================================================================
* nosdl_wdrv.spice    tri-stated inverter-pair write driver
* ============================================================================

* WDEN_N is the enable, active low, made once for all columns in the line
* buffer from WDEN and the precharge signal, so the driver never fights the
* precharge. A write of 0 with DIN unchanged switches only the three enable
* gates here and leaves every node of the driver where it was.

.subckt nosdl_wdrv DL DINB WDEN_N VDD VSS

* First inverter
XPI   din    DINB   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ drives only XPT2
XNI   din    DINB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Pull-down gate, NOR of WDEN_N and DINB, high only for an enabled write of 1
* The DINB device is on top, so the inner node does not follow the enable on
* writes of 0.
XPG1  g1     DINB   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPG2  pd     WDEN_N g1     VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, light enable line
XNG1  pd     WDEN_N VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, light enable line
XNG2  pd     DINB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Second stage, tri-stated
* A write of 0 finds DL precharged, so the pull-up only holds it.
XPT1  t1     WDEN_N VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, light enable line
XPT2  DL     din    t1     VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XND   DL     pd     VSS    VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u  $ write of 1 at sf and fast
.ends nosdl_wdrv
