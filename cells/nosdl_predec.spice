* ============================================================================
* nosdl_predec.spice    3-to-8 predecoder
* ============================================================================

* Serves A[2:0], whose lines run the 64 row drivers, and A[5:3], whose lines
* reach the eight group gates. The wire of the lines is placed with the
* bank. Line k is high when the three inputs hold k.

.subckt nosdl_predec A0 A1 A2 L0 L1 L2 L3 L4 L5 L6 L7 VDD VSS

* complement and true of each input
XPC0  AC0   A0    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ four NAND3 inputs and the true inverter
XNC0  AC0   A0    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of PC0
XPT0  AT0   AC0   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ four NAND3 inputs
XNT0  AT0   AC0   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ half of PT0
XPC1  AC1   A1    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as PC0
XNC1  AC1   A1    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as NC0
XPT1  AT1   AC1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as PT0
XNT1  AT1   AC1   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as NT0
XPC2  AC2   A2    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as PC0
XNC2  AC2   A2    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as NC0
XPT2  AT2   AC2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ as PT0
XNT2  AT2   AC2   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ as NT0

* lines
XD0   AC0 AC1 AC2 L0 VDD VSS nosdl_predec_line
XD1   AT0 AC1 AC2 L1 VDD VSS nosdl_predec_line
XD2   AC0 AT1 AC2 L2 VDD VSS nosdl_predec_line
XD3   AT0 AT1 AC2 L3 VDD VSS nosdl_predec_line
XD4   AC0 AC1 AT2 L4 VDD VSS nosdl_predec_line
XD5   AT0 AC1 AT2 L5 VDD VSS nosdl_predec_line
XD6   AC0 AT1 AT2 L6 VDD VSS nosdl_predec_line
XD7   AT0 AT1 AT2 L7 VDD VSS nosdl_predec_line
.ends nosdl_predec
