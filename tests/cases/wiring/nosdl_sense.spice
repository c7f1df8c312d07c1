* nosdl_sense.spice    two-net stand-in for the wiring tests
.subckt nosdl_sense DL HI SE DOUT VDD VSS
XPX  x     DL  HI   VDD sg13_lv_pmos w=0.40u l=0.15u ng=1
XNX  x     DL  VSS  VSS sg13_lv_nmos w=0.15u l=1.00u ng=1  $ weak
XNO  DOUT  x   foot VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNE  foot  SE  VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ends nosdl_sense
