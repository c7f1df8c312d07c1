column_strobe: sense enable to DOUT on a read of 1 and a read of 0
* ============================================================================
* column_strobe.sp    SE to DOUT delay, one column
* ============================================================================

.include cells/nosdl_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vdda    vdda  0 {vdd}
vbench  vb    0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, a read of row 0 and a read of row 1
* ----------------------------------------------------------------------------
* Access  precharge  RWL        SE
*   0      0-5 ns    5-10 ns    10-15 ns
*   1     15-20 ns   20-25 ns   25-30 ns
vpre   pre_in  0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd})
vrwl0  rwl0_in 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0)
vrwl1  rwl1_in 0 pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
vse    se_in   0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)

xbpre   pre_n pre_in  vb 0 sg13g2_buf_8
xbrwl0  rwl0  rwl0_in vb 0 sg13g2_buf_2
xbrwl1  rwl1  rwl1_in vb 0 sg13g2_buf_2
xbse    se    se_in   vb 0 sg13g2_buf_8
xtielo  low   vb 0 sg13g2_tielo
xtiehi  high  vb 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Column under test, DOUT loaded with one kit gate
* ----------------------------------------------------------------------------
xcol
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ hi pre_n se high low dout vdd vdda 0
+ nosdl_column
xload   load dout vb 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cell states, row 0 holds 1 and every other row holds 0
* ----------------------------------------------------------------------------
* The output latch starts at 0, so that DOUT rises on the first read and
* falls on the second.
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
.save v(se) v(dout)
.csparam vsupply = {vdd}

.control
tran 20p 32n
let half = 0.5 * vsupply
meas tran se_rise1 when v(se)=half rise=1
meas tran dout_rise when v(dout)=half rise=1
meas tran se_rise2 when v(se)=half rise=2
meas tran dout_fall when v(dout)=half fall=1
let read1_ns = 1e9 * (dout_rise - se_rise1)
let read0_ns = 1e9 * (dout_fall - se_rise2)
let dout_delay_ns = 0.5 * (read0_ns + read1_ns + abs(read0_ns - read1_ns))
print read1_ns read0_ns dout_delay_ns
.endc

.end
