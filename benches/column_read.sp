* nosdl read access time of column 0, timed through the macro's own drivers
* ============================================================================
* column_read.sp    read access time, both output edges
* ============================================================================

* The column is read inside the whole macro, so RWL comes through the
* control buffer, decoder and row driver and SE through its own buffer,
* each with the full 16-column line load. The skew between them is part of
* the access time.

.include cells/nosdl_column.spice
.include cells/nosdl_macro.spice
.include benches/macro_state_read.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VVDD   vdd    0 {vdd}
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Controller phases on 5 ns clock edges
* ----------------------------------------------------------------------------

* Access 1 reads word 1 (bit 0 is 1), access 2 word 0 (bit 0 is 0) and
* access 3 word 1 again, so DOUT0 falls in access 2 and rises in access 3.
VPRE   pre_src   0 pwl(0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd}
+                      45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 65n {vdd} 65.1n 0)
VRWLEN rwlen_src 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0
+                      30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+                      50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
VSE    se_src    0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0
+                      35n 0 35.1n {vdd} 45n {vdd} 45.1n 0
+                      55n 0 55.1n {vdd} 65n {vdd} 65.1n 0)
VA0    a0_src    0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})

XPRE   pre_n  pre_src   vbench 0 sg13g2_buf_1
XRWLEN rwlen  rwlen_src vbench 0 sg13g2_buf_1
XSE    se     se_src    vbench 0 sg13g2_buf_1
XA0    a0     a0_src    vbench 0 sg13g2_buf_1
XLOW   low    vbench 0 sg13g2_tielo

* ----------------------------------------------------------------------------
* Macro, DOUT loaded with one kit gate a bit
* ----------------------------------------------------------------------------

XMACRO a0 low low low pre_n rwlen se low low low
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
* Access time
* ----------------------------------------------------------------------------

.csparam vsupply = {vdd}

.control
save v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.se_buf) v(dout0)
tran 0.1n 70n

let half = 0.5 * vsupply
meas tran read0_start when v(xmacro.rwl0)=half rise=1
meas tran read0_end   when v(dout0)=half fall=1 td=30n
meas tran read1_start when v(xmacro.rwl1)=half rise=1 td=45n
meas tran read1_end   when v(dout0)=half rise=1 td=50n
meas tran strobe0     when v(xmacro.se_buf)=half rise=1 td=30n
let read0_ns = 1e9 * (read0_end - read0_start)
let read1_ns = 1e9 * (read1_end - read1_start)
let access_time_ns = 0.5 * (read0_ns + read1_ns + abs(read0_ns - read1_ns))
let strobe_after_rwl_ns = 1e9 * (strobe0 - read0_start)
print read0_ns read1_ns access_time_ns strobe_after_rwl_ns
.endc

.end
