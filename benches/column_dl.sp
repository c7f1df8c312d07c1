column_dl: data line fall and output delay of one read of a stored 1
* ============================================================================
* column_dl.sp    data line fall on a read of 1, one column
* ============================================================================

.include cells/nosdl_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vdda    vdda  0 {vdd}
vbench  vb    0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, one read of row 0
* ----------------------------------------------------------------------------
* Precharge until 5 ns, RWL0 from 5 ns to 10 ns, SE from 10 ns to 15 ns
vpre   pre_in  0 pwl(0 0 5n 0 5.05n {vdd})
vrwl0  rwl0_in 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0)
vse    se_in   0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)

xbpre   pre_n pre_in  vb 0 sg13g2_buf_8
xbrwl0  rwl0  rwl0_in vb 0 sg13g2_buf_2
xbse    se    se_in   vb 0 sg13g2_buf_8
xtielo  low   vb 0 sg13g2_tielo
xtiehi  high  vb 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Column under test, DOUT loaded with one kit gate
* ----------------------------------------------------------------------------
xcol
+ rwl0 low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ hi pre_n se high low dout vdd vdda 0
+ nosdl_column
xload   load dout vb 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cell states, row 0 holds 1 and every other row holds 0
* ----------------------------------------------------------------------------
* Cells holding 0 keep their leakage off the falling line, which is the slow
* case. The output latch starts at 0, so that DOUT must rise.
.ic v(xcol.xcell0.a)={vdd} v(xcol.xcell0.b)=0
+ v(xcol.xcell1.a)=0 v(xcol.xcell1.b)={vdd} v(xcol.xcell2.a)=0 v(xcol.xcell2.b)={vdd}
+ v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd} v(xcol.xcell4.a)=0 v(xcol.xcell4.b)={vdd}
+ v(xcol.xcell5.a)=0 v(xcol.xcell5.b)={vdd} v(xcol.xcell6.a)=0 v(xcol.xcell6.b)={vdd}
+ v(xcol.xcell7.a)=0 v(xcol.xcell7.b)={vdd} v(xcol.xcell8.a)=0 v(xcol.xcell8.b)={vdd}
+ v(xcol.xcell9.a)=0 v(xcol.xcell9.b)={vdd} v(xcol.xcell10.a)=0 v(xcol.xcell10.b)={vdd}
+ v(xcol.xcell11.a)=0 v(xcol.xcell11.b)={vdd} v(xcol.xcell12.a)=0 v(xcol.xcell12.b)={vdd}
+ v(xcol.xcell13.a)=0 v(xcol.xcell13.b)={vdd} v(xcol.xcell14.a)=0 v(xcol.xcell14.b)={vdd}
+ v(xcol.xcell15.a)=0 v(xcol.xcell15.b)={vdd}
+ v(xcol.xsense.q)=0 v(xcol.xsense.qb)={vdd}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.save v(rwl0) v(xcol.dl) v(dout)
.csparam vsupply = {vdd}

.control
tran 20p 16n
let half = 0.5 * vsupply
meas tran rwl_rise when v(rwl0)=half rise=1
meas tran dl_half  when v(xcol.dl)=half fall=1
meas tran dout_half when v(dout)=half rise=1
let dl_fall_ns = 1e9 * (dl_half - rwl_rise)
let dout_delay_ns = 1e9 * (dout_half - rwl_rise)
print dl_fall_ns dout_delay_ns
.endc

.end
