* ============================================================================
* nosdl_replica_idle.spice    idle cell of the replica line, holds 0
* ============================================================================

* The devices are those of nosdl_cell. Node A is tied to VSS, so B stays at
* VDDA and the cell never pulls the replica line down, neither by a read nor
* by leakage. A data line whose other cells hold 0 is the slowest to read a
* 1, and the replica copies that line.

.subckt nosdl_replica_idle DL VDDA VSS

* Inverter A, shorted by the tie
XP1 VSS  B   VDDA VDDA sg13_lv_pmos w=0.15u l=0.80u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XN1 VSS  B   VSS  VSS  sg13_lv_nmos w=0.70u l=0.70u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08u pd=2.08u

* Inverter B with tail
XP2 B    VSS  VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XN2 B    VSS  T    VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u
XN3 T    VDDA VSS  VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 as=8.50e-13 ad=8.50e-13 ps=5.68u pd=5.68u

* Access devices, both off
XN4 DL   VSS  B    VSS  sg13_lv_nmos w=0.25u l=0.20u ng=1 as=8.50e-14 ad=8.50e-14 ps=1.18u pd=1.18u
XN5 DL   VSS  B    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

.ends nosdl_replica_idle
