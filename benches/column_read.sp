column_read: read access time of one column
* ============================================================================
* column_read.sp    read access time, both output edges
* ============================================================================

.include cells/nosdl_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vdda    vdda  0 {vdd}
vbench  vb    0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, five nanosecond phases from t = 5 ns
* ----------------------------------------------------------------------------
* Access 1 reads row 1, access 2 reads row 0 and access 3 reads row 1 again,
* so DOUT falls in access 2 and rises in access 3.
vpre   pre_in  0 pwl(0 0  10n 0  10.05n {vdd}  25n {vdd}  25.05n 0  30n 0  30.05n {vdd}
+                      45n {vdd}  45.05n 0  50n 0  50.05n {vdd}  65n {vdd}  65.05n 0)
vrwl0  rwl0_in 0 pwl(0 0  30n 0  30.05n {vdd}  35n {vdd}  35.05n 0)
vrwl1  rwl1_in 0 pwl(0 0  10n 0  10.05n {vdd}  15n {vdd}  15.05n 0
+                      50n 0  50.05n {vdd}  55n {vdd}  55.05n 0)
vse    se_in   0 pwl(0 0  15n 0  15.05n {vdd}  25n {vdd}  25.05n 0  35n 0  35.05n {vdd}
+                      45n {vdd}  45.05n 0  55n 0  55.05n {vdd}  65n {vdd}  65.05n 0)

* ----------------------------------------------------------------------------
* Drivers on the bench supply
* ----------------------------------------------------------------------------
xbpre   pre_n pre_in  vb 0 sg13g2_buf_4
xbrwl0  rwl0  rwl0_in vb 0 sg13g2_buf_2
xbrwl1  rwl1  rwl1_in vb 0 sg13g2_buf_2
xbse    se    se_in   vb 0 sg13g2_buf_4
xtielo  low   vb 0 sg13g2_tielo
xtiehi  high  vb 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Column, DOUT loaded with one gate
* ----------------------------------------------------------------------------
xcol
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ hi pre_n se low low dout vdd vdda 0
+ nosdl_column
xload   load dout vb 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cell states, row 0 holds 0 and every other row holds 1
* ----------------------------------------------------------------------------
.ic v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd}
+ v(xcol.xcell1.a)={vdd} v(xcol.xcell1.b)=0 v(xcol.xcell2.a)={vdd} v(xcol.xcell2.b)=0
+ v(xcol.xcell3.a)={vdd} v(xcol.xcell3.b)=0 v(xcol.xcell4.a)={vdd} v(xcol.xcell4.b)=0
+ v(xcol.xcell5.a)={vdd} v(xcol.xcell5.b)=0 v(xcol.xcell6.a)={vdd} v(xcol.xcell6.b)=0
+ v(xcol.xcell7.a)={vdd} v(xcol.xcell7.b)=0 v(xcol.xcell8.a)={vdd} v(xcol.xcell8.b)=0
+ v(xcol.xcell9.a)={vdd} v(xcol.xcell9.b)=0 v(xcol.xcell10.a)={vdd} v(xcol.xcell10.b)=0
+ v(xcol.xcell11.a)={vdd} v(xcol.xcell11.b)=0 v(xcol.xcell12.a)={vdd} v(xcol.xcell12.b)=0
+ v(xcol.xcell13.a)={vdd} v(xcol.xcell13.b)=0 v(xcol.xcell14.a)={vdd} v(xcol.xcell14.b)=0
+ v(xcol.xcell15.a)={vdd} v(xcol.xcell15.b)=0
+ v(xcol.xsense.q)=0 v(xcol.xsense.qb)={vdd}

* ----------------------------------------------------------------------------
* Access time
* ----------------------------------------------------------------------------
.save v(rwl0) v(rwl1) v(dout)
.tran 100p 70n

.meas tran read0_start when v(rwl0)={vdd/2} rise=1
.meas tran read0_end   when v(dout)={vdd/2} fall=1
.meas tran read1_start when v(rwl1)={vdd/2} rise=2
.meas tran read1_end   when v(dout)={vdd/2} rise=2
.meas tran read0_ns    param='(read0_end - read0_start) * 1e9'
.meas tran read1_ns    param='(read1_end - read1_start) * 1e9'
.meas tran access_time_ns param='max(read0_ns, read1_ns)'

.end
