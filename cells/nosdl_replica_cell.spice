* ============================================================================
* nosdl_replica_cell.spice    replica cell that always reads 1
* ============================================================================

* The devices are those of nosdl_cell, so that the replica's mismatch is
* that of a data cell. Node A is tied to VDDA, which stores 1 for good, and
* the write wordline and the tail gate are tied off and on.

.subckt nosdl_replica_cell DL RWL VDDA VSS

* Inverter A, shorted by the tie
XP1 VDDA B   VDDA VDDA sg13_lv_pmos w=0.15u l=0.80u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XN1 VDDA B   VSS  VSS  sg13_lv_nmos w=0.70u l=0.70u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08u pd=2.08u

* Inverter B with tail
XP2 B    VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XN2 B    VDDA T    VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u
XN3 T    VDDA VSS  VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 as=8.50e-13 ad=8.50e-13 ps=5.68u pd=5.68u

* Access devices
XN4 DL   VSS  B    VSS  sg13_lv_nmos w=0.25u l=0.20u ng=1 as=8.50e-14 ad=8.50e-14 ps=1.18u pd=1.18u  $ write access, off
XN5 DL   RWL  B    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u  $ read access, as in the data cell

.ends nosdl_replica_cell
