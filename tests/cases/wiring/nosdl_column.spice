* nosdl_column.spice    stand-in column for the wiring tests
.subckt nosdl_column DL HI SE DOUT VDD VSS
xsense DL HI SE DOUT VDD VSS nosdl_sense
.ends nosdl_column
