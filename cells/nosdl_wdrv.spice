* ============================================================================
* nosdl_wdrv.spice    tri-stated inverter-pair write driver
* ============================================================================

.subckt nosdl_wdrv DL DINB WDEN PRE_N VDD VSS

* Enable, WDEN and the buffered PRE_N, so the driver never fights the precharge
XPE1  enb    WDEN   VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPE2  enb    PRE_N  VDD    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNE1  enb    WDEN   e1     VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNE2  e1     PRE_N  VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XPE3  en     enb    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNE3  en     enb    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* First inverter, minimum load on the DINB line
XPI   din    DINB   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XNI   din    DINB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u

* Tri-stated second stage, 30 fF DL low in well under 1 ns at slow
XPT1  t1     enb    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XPT2  DL     din    t1     VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XNT2  DL     din    t2     VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.70e-13 ad=1.70e-13 ps=1.68u pd=1.68u
XNT1  t2     en     VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.70e-13 ad=1.70e-13 ps=1.68u pd=1.68u
.ends nosdl_wdrv
