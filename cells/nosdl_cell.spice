* ============================================================================
* nosdl_cell.spice    zero-sensitive 7T SRAM cell
* ============================================================================

.subckt nosdl_cell DL RWL WWL WSB VDDA VSS

* Inverter A, skewed low
* The 1->0 write leaves B at WWL less the N4 threshold, so A must switch
* below about 0.4 V at ss and -40 C. N1 is long because sg13_lv has a strong
* reverse short-channel effect (threshold 0.55 V at 0.13 um, about 0.35 V at
* 0.7 um, ss and -40 C), which lowers the switching point without a wide gate.
XP1 A  B   VDDA VDDA sg13_lv_pmos w=0.15u l=0.80u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ weak, so that N1 can stay narrow
XN1 A  B   VSS  VSS  sg13_lv_nmos w=0.70u l=0.70u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08u pd=2.08u  $ long for low threshold; its off current is most of the cell's leakage

* Inverter B with tail
XP2 B  A   VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ long, so that N4 overpowers it at sf and fast
XN2 B  A   T    VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u  $ cell ratio 10 holds the read bump
XN3 T  WSB VSS  VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 as=8.50e-13 ad=8.50e-13 ps=5.68u pd=5.68u  $ tail ratio 17

* Access devices
* N4 is kept narrow because it leaks into a precharged DL whenever the cell
* holds 1. A length of 0.2 um lowers its threshold by about 60 mV for the
* write at two to three times the leakage of a 0.13 um device.
XN4 DL WWL B    VSS  sg13_lv_nmos w=0.25u l=0.20u ng=1 as=8.50e-14 ad=8.50e-14 ps=1.18u pd=1.18u  $ write access
XN5 DL RWL B    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ minimum, 40 uA read at ss

.ends nosdl_cell
