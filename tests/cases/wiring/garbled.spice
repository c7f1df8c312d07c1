* nosdl_column, cut off before its header
Cw0 xsense_x VSS 0.6f
Cw3 xsense_foot VSS 1.1f
