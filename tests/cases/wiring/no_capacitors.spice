* nosdl_column, extracted by Magic
.subckt nosdl_column DL HI SE DOUT VDD
+ VSS
X0 xsense_x DL HI VDD sg13_lv_pmos w=0.4u l=0.15u
X1 xsense_x DL VSS VSS sg13_lv_nmos w=0.15u l=1u
X2 DOUT xsense_x xsense_foot VSS sg13_lv_nmos w=0.3u l=0.13u
X3 xsense_foot SE VSS VSS sg13_lv_nmos w=0.4u l=0.13u
+ 2.5e-16
.ends nosdl_column
