* nosdl_column, extracted by Magic
.subckt nosdl_column DL HI SE DOUT VDD
+ VSS
X0 xsense_x DL HI VDD sg13_lv_pmos w=0.4u l=0.15u
X1 xsense_x DL VSS VSS sg13_lv_nmos w=0.15u l=1u
X2 DOUT xsense_x xsense_foot VSS sg13_lv_nmos w=0.3u l=0.13u
X3 xsense_foot SE VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 xsense_x VSS 0.6f
Cw1 HI xsense_x 4e-16
Cw2 xsense_foot xsense_x
+ 2.5e-16
Cw3 xsense_foot VSS 1.1f
Cw4 DL HI 9.9f
.ends nosdl_column
