* ============================================================================
* nosdl_replica_sense.spice    replica detector, DONE latch and SE driver
* ============================================================================

.subckt nosdl_replica_sense RDL HI PRE_N SEW SE DONE_N VDD VSS

* Detector on the replica line
* The form is that of the deciding gate, with its PMOS from HI, so that the
* detector's trip falls with HI as the data columns' does when they read 1.
* A weaker PMOS and a wider NMOS put its trip 60 mV (slow) to 200 mV (fast)
* below the deciding gate's, and the weak PMOS charges d slowly, so DONE
* waits until RDL has swung well past the data line's trip. The delay covers
* a four-sigma weak data cell against a strong replica cell.
XPD   d      RDL    HI     VDD  sg13_lv_pmos w=0.15u l=0.30u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ weak, sets the delay
XND   d      RDL    VSS    VSS  sg13_lv_nmos w=0.60u l=1.00u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ long for a low threshold, as XNX
XPB   db     d      VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, d draws on HI
XNB   db     d      VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum

* DONE latch, set by the detector and cleared by the precharge
* DONE_N also turns the replica RWL off, so that RDL stops just below the
* detector's trip.
XPS1  done   db     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPS2  done   DONE_N VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNS1  done   db     ns     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNS2  ns     DONE_N VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPR1  DONE_N PRE_N  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPR2  DONE_N done   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNR1  DONE_N done   nr     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNR2  nr     PRE_N  VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* SE = DONE and SEW
XPA1  sen    done   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, sen rises with SEW
XPA2  sen    SEW    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ SE falls with SEW
XNA1  sen    done   na     VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ two in series
XNA2  na     SEW    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ two in series
XPO   SE     sen    VDD    VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=3.40e-13 ad=3.40e-13 ps=2.68u pd=2.68u  $ SE line of 40 fF in 0.28 ns at typical
XNO   SE     sen    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u  $ SE down before the precharge turns on

* Stub to the first column, one column pitch of 6.1 um at 0.17 fF/um
CWIRE SE VSS 1.0f
.ends nosdl_replica_sense
