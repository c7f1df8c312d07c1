bank_column_dl: data line fall on a read of 1, one bank column
* ============================================================================
* bank_column_dl.sp    data line fall on a read of 1, bank column
* ============================================================================

.include cells/nosdl_column64.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vdda    vdda  0 {vdd}
vbench  vb    0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, one read of row 63
* ----------------------------------------------------------------------------
* Precharge until 5 ns, then RWL63 from 5 ns. Row 63 is the far end of DL
* from the periphery. SE stays low, so the output latch holds.
vpre    pre_in   0 pwl(0 0 5n 0 5.05n {vdd})
vrwl63  rwl63_in 0 pwl(0 0 5n 0 5.05n {vdd})

xbpre    pre_n pre_in   vb 0 sg13g2_buf_8
xbrwl63  rwl63 rwl63_in vb 0 sg13g2_buf_2
xtielo   low   vb 0 sg13g2_tielo
xtiehi   high  vb 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Column under test, DOUT loaded with one kit gate
* ----------------------------------------------------------------------------
xcol
+ hi pre_n low high low dout vdd vdda 0
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low rwl63
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ nosdl_column64
xload   load dout vb 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cell states, row 63 holds 1 and every other row holds 0
* ----------------------------------------------------------------------------
* Cells holding 0 keep their leakage off the falling line, which is the slow
* case.
.ic v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd} v(xcol.xcell1.a)=0 v(xcol.xcell1.b)={vdd}
+ v(xcol.xcell2.a)=0 v(xcol.xcell2.b)={vdd} v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd}
+ v(xcol.xcell4.a)=0 v(xcol.xcell4.b)={vdd} v(xcol.xcell5.a)=0 v(xcol.xcell5.b)={vdd}
+ v(xcol.xcell6.a)=0 v(xcol.xcell6.b)={vdd} v(xcol.xcell7.a)=0 v(xcol.xcell7.b)={vdd}
+ v(xcol.xcell8.a)=0 v(xcol.xcell8.b)={vdd} v(xcol.xcell9.a)=0 v(xcol.xcell9.b)={vdd}
+ v(xcol.xcell10.a)=0 v(xcol.xcell10.b)={vdd} v(xcol.xcell11.a)=0 v(xcol.xcell11.b)={vdd}
+ v(xcol.xcell12.a)=0 v(xcol.xcell12.b)={vdd} v(xcol.xcell13.a)=0 v(xcol.xcell13.b)={vdd}
+ v(xcol.xcell14.a)=0 v(xcol.xcell14.b)={vdd} v(xcol.xcell15.a)=0 v(xcol.xcell15.b)={vdd}
+ v(xcol.xcell16.a)=0 v(xcol.xcell16.b)={vdd} v(xcol.xcell17.a)=0 v(xcol.xcell17.b)={vdd}
+ v(xcol.xcell18.a)=0 v(xcol.xcell18.b)={vdd} v(xcol.xcell19.a)=0 v(xcol.xcell19.b)={vdd}
+ v(xcol.xcell20.a)=0 v(xcol.xcell20.b)={vdd} v(xcol.xcell21.a)=0 v(xcol.xcell21.b)={vdd}
+ v(xcol.xcell22.a)=0 v(xcol.xcell22.b)={vdd} v(xcol.xcell23.a)=0 v(xcol.xcell23.b)={vdd}
+ v(xcol.xcell24.a)=0 v(xcol.xcell24.b)={vdd} v(xcol.xcell25.a)=0 v(xcol.xcell25.b)={vdd}
+ v(xcol.xcell26.a)=0 v(xcol.xcell26.b)={vdd} v(xcol.xcell27.a)=0 v(xcol.xcell27.b)={vdd}
+ v(xcol.xcell28.a)=0 v(xcol.xcell28.b)={vdd} v(xcol.xcell29.a)=0 v(xcol.xcell29.b)={vdd}
+ v(xcol.xcell30.a)=0 v(xcol.xcell30.b)={vdd} v(xcol.xcell31.a)=0 v(xcol.xcell31.b)={vdd}
+ v(xcol.xcell32.a)=0 v(xcol.xcell32.b)={vdd} v(xcol.xcell33.a)=0 v(xcol.xcell33.b)={vdd}
+ v(xcol.xcell34.a)=0 v(xcol.xcell34.b)={vdd} v(xcol.xcell35.a)=0 v(xcol.xcell35.b)={vdd}
+ v(xcol.xcell36.a)=0 v(xcol.xcell36.b)={vdd} v(xcol.xcell37.a)=0 v(xcol.xcell37.b)={vdd}
+ v(xcol.xcell38.a)=0 v(xcol.xcell38.b)={vdd} v(xcol.xcell39.a)=0 v(xcol.xcell39.b)={vdd}
+ v(xcol.xcell40.a)=0 v(xcol.xcell40.b)={vdd} v(xcol.xcell41.a)=0 v(xcol.xcell41.b)={vdd}
+ v(xcol.xcell42.a)=0 v(xcol.xcell42.b)={vdd} v(xcol.xcell43.a)=0 v(xcol.xcell43.b)={vdd}
+ v(xcol.xcell44.a)=0 v(xcol.xcell44.b)={vdd} v(xcol.xcell45.a)=0 v(xcol.xcell45.b)={vdd}
+ v(xcol.xcell46.a)=0 v(xcol.xcell46.b)={vdd} v(xcol.xcell47.a)=0 v(xcol.xcell47.b)={vdd}
+ v(xcol.xcell48.a)=0 v(xcol.xcell48.b)={vdd} v(xcol.xcell49.a)=0 v(xcol.xcell49.b)={vdd}
+ v(xcol.xcell50.a)=0 v(xcol.xcell50.b)={vdd} v(xcol.xcell51.a)=0 v(xcol.xcell51.b)={vdd}
+ v(xcol.xcell52.a)=0 v(xcol.xcell52.b)={vdd} v(xcol.xcell53.a)=0 v(xcol.xcell53.b)={vdd}
+ v(xcol.xcell54.a)=0 v(xcol.xcell54.b)={vdd} v(xcol.xcell55.a)=0 v(xcol.xcell55.b)={vdd}
+ v(xcol.xcell56.a)=0 v(xcol.xcell56.b)={vdd} v(xcol.xcell57.a)=0 v(xcol.xcell57.b)={vdd}
+ v(xcol.xcell58.a)=0 v(xcol.xcell58.b)={vdd} v(xcol.xcell59.a)=0 v(xcol.xcell59.b)={vdd}
+ v(xcol.xcell60.a)=0 v(xcol.xcell60.b)={vdd} v(xcol.xcell61.a)=0 v(xcol.xcell61.b)={vdd}
+ v(xcol.xcell62.a)=0 v(xcol.xcell62.b)={vdd} v(xcol.xcell63.a)={vdd} v(xcol.xcell63.b)=0
+ v(xcol.xsense.q)=0 v(xcol.xsense.qb)={vdd}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.save v(rwl63) v(xcol.dl)
.csparam vsupply = {vdd}

.control
tran 20p 10n
let half = 0.5 * vsupply
meas tran rwl_rise when v(rwl63)=half rise=1
meas tran dl_half  when v(xcol.dl)=half fall=1
let dl_fall_ns = 1e9 * (dl_half - rwl_rise)
print dl_fall_ns
.endc

.end
