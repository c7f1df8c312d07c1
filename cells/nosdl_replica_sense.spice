* ============================================================================
* nosdl_replica_sense.spice    replica detector, DONE latch and SE driver
* ============================================================================

.subckt nosdl_replica_sense RDL HI PRE_N SEW SE VDD VSS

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
XPS1  done   db     VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPS2  done   doneb  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNS1  done   db     ns     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNS2  ns     doneb  VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XPR1  doneb  PRE_N  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPR2  doneb  done   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNR1  doneb  done   nr     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNR2  nr     PRE_N  VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

* SE = DONE and SEW
XPA1  sen    done   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XPA2  sen    SEW    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u  $ SE falls with SEW
XNA1  sen    done   na     VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XNA2  na     SEW    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XPO   SE     sen    VDD    VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08u pd=3.08u
XNO   SE     sen    VSS    VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u  $ sharp fall at the end of P2

* stub to the columns
CWIRE SE VSS 2f
.ends nosdl_replica_sense
