* nosdl macro idle with every cell holding 1, array leakage
* ============================================================================
* array_leakage.sp    idle current of VDDA, all cells holding 1
* ============================================================================

.include cells/nosdl_column.spice
.include cells/nosdl_macro.spice
.include benches/macro_state1.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VVDD   vdd    0 {vdd}
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Idle inputs
* ----------------------------------------------------------------------------

* Idle is precharge on with every enable low, as the controller leaves it.
XLOW low vbench 0 sg13g2_tielo

XMACRO low low low low low low low low low low
+      low low low low low low low low
+      low low low low low low low low
+      dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+      dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+      vdd vdda 0 nosdl_macro

XQ0  q0  dout0  vbench 0 sg13g2_inv_1
XQ1  q1  dout1  vbench 0 sg13g2_inv_1
XQ2  q2  dout2  vbench 0 sg13g2_inv_1
XQ3  q3  dout3  vbench 0 sg13g2_inv_1
XQ4  q4  dout4  vbench 0 sg13g2_inv_1
XQ5  q5  dout5  vbench 0 sg13g2_inv_1
XQ6  q6  dout6  vbench 0 sg13g2_inv_1
XQ7  q7  dout7  vbench 0 sg13g2_inv_1
XQ8  q8  dout8  vbench 0 sg13g2_inv_1
XQ9  q9  dout9  vbench 0 sg13g2_inv_1
XQ10 q10 dout10 vbench 0 sg13g2_inv_1
XQ11 q11 dout11 vbench 0 sg13g2_inv_1
XQ12 q12 dout12 vbench 0 sg13g2_inv_1
XQ13 q13 dout13 vbench 0 sg13g2_inv_1
XQ14 q14 dout14 vbench 0 sg13g2_inv_1
XQ15 q15 dout15 vbench 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Leakage
* ----------------------------------------------------------------------------

* The current is averaged over the second half of a transient, after the
* start-up charge of the initial state has settled, and never taken from
* an operating point.
.control
save vvdda#branch vvdd#branch v(xmacro.xc0.xcell5_a)
tran 1n 200n
meas tran i_vdda avg vvdda#branch from=100n to=200n
meas tran i_vdd  avg vvdd#branch  from=100n to=200n
meas tran a_end  find v(xmacro.xc0.xcell5_a) at=200n
let leakage_ua = -1e6 * i_vdda
let periphery_leakage_ua = -1e6 * i_vdd
let cell_a_end_v = a_end
print leakage_ua periphery_leakage_ua cell_a_end_v
.endc

.end
