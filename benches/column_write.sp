column_write: write energy of one column
* ============================================================================
* column_write.sp    0->0 over 0->1 write energy, written states
* ============================================================================

.include cells/nosdl_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vdda    vdda  0 {vdd}
vbench  vb    0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, four writes of 20 ns after 5 ns of idle precharge
* ----------------------------------------------------------------------------
* Access  start  row  write
*   1      5 ns   0   0->1
*   2     25 ns   3   0->0, after a write of 1
*   3     45 ns   0   1->0
*   4     65 ns   2   0->0, after a write of 0
* Each access has PRE_N and DINB from P0 and WDEN_N low over P0 to P2, WSB
* of its row low from the middle of P0 to the end of P3, WWL over P1 and P2,
* and precharge in P3.
vpre   pre_in  0 pwl(0 0  5n 0  5.1n {vdd}  20n {vdd}  20.1n 0  25n 0  25.1n {vdd}
+                     40n {vdd}  40.1n 0  45n 0  45.1n {vdd}  60n {vdd}  60.1n 0
+                     65n 0  65.1n {vdd}  80n {vdd}  80.1n 0)
vwden  wden_in 0 pwl(0 {vdd}  5n {vdd}  5.1n 0  20n 0  20.1n {vdd}  25n {vdd}  25.1n 0
+                     40n 0  40.1n {vdd}  45n {vdd}  45.1n 0  60n 0  60.1n {vdd}
+                     65n {vdd}  65.1n 0  80n 0  80.1n {vdd})
vdinb  dinb_in 0 pwl(0 {vdd}  5n {vdd}  5.1n 0  25n 0  25.1n {vdd})
vwwl0  wwl0_in 0 pwl(0 0  10n 0  10.1n {vdd}  20n {vdd}  20.1n 0
+                     50n 0  50.1n {vdd}  60n {vdd}  60.1n 0)
vwwl2  wwl2_in 0 pwl(0 0  70n 0  70.1n {vdd}  80n {vdd}  80.1n 0)
vwwl3  wwl3_in 0 pwl(0 0  30n 0  30.1n {vdd}  40n {vdd}  40.1n 0)
vwsb0  wsb0_in 0 pwl(0 {vdd}  7.5n {vdd}  7.6n 0  25n 0  25.1n {vdd}
+                     47.5n {vdd}  47.6n 0  65n 0  65.1n {vdd})
vwsb2  wsb2_in 0 pwl(0 {vdd}  67.5n {vdd}  67.6n 0  85n 0  85.1n {vdd})
vwsb3  wsb3_in 0 pwl(0 {vdd}  27.5n {vdd}  27.6n 0  45n 0  45.1n {vdd})

* ----------------------------------------------------------------------------
* Drivers on the bench supply
* ----------------------------------------------------------------------------
xbpre   pre_n pre_in  vb 0 sg13g2_buf_4
xbwden  wden_n wden_in vb 0 sg13g2_buf_2
xbdinb  dinb  dinb_in vb 0 sg13g2_buf_2
xbwwl0  wwl0  wwl0_in vb 0 sg13g2_buf_2
xbwwl2  wwl2  wwl2_in vb 0 sg13g2_buf_2
xbwwl3  wwl3  wwl3_in vb 0 sg13g2_buf_2
xbwsb0  wsb0  wsb0_in vb 0 sg13g2_buf_2
xbwsb2  wsb2  wsb2_in vb 0 sg13g2_buf_2
xbwsb3  wsb3  wsb3_in vb 0 sg13g2_buf_2
xtielo  low   vb 0 sg13g2_tielo
xtiehi  high  vb 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Column, DOUT loaded with one gate
* ----------------------------------------------------------------------------
xcol
+ low low low low low low low low low low low low low low low low
+ wwl0 low wwl2 wwl3 low low low low low low low low low low low low
+ wsb0 high wsb2 wsb3 high high high high high high high high high high high high
+ hi pre_n low wden_n dinb dout vdd vdda 0
+ nosdl_column
xload   load dout vb 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cell states, rows 0 to 3 hold 0 and the others hold 1
* ----------------------------------------------------------------------------
.ic v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd} v(xcol.xcell1.a)=0 v(xcol.xcell1.b)={vdd}
+ v(xcol.xcell2.a)=0 v(xcol.xcell2.b)={vdd} v(xcol.xcell3.a)=0 v(xcol.xcell3.b)={vdd}
+ v(xcol.xcell4.a)={vdd} v(xcol.xcell4.b)=0 v(xcol.xcell5.a)={vdd} v(xcol.xcell5.b)=0
+ v(xcol.xcell6.a)={vdd} v(xcol.xcell6.b)=0 v(xcol.xcell7.a)={vdd} v(xcol.xcell7.b)=0
+ v(xcol.xcell8.a)={vdd} v(xcol.xcell8.b)=0 v(xcol.xcell9.a)={vdd} v(xcol.xcell9.b)=0
+ v(xcol.xcell10.a)={vdd} v(xcol.xcell10.b)=0 v(xcol.xcell11.a)={vdd} v(xcol.xcell11.b)=0
+ v(xcol.xcell12.a)={vdd} v(xcol.xcell12.b)=0 v(xcol.xcell13.a)={vdd} v(xcol.xcell13.b)=0
+ v(xcol.xcell14.a)={vdd} v(xcol.xcell14.b)=0 v(xcol.xcell15.a)={vdd} v(xcol.xcell15.b)=0
+ v(xcol.xsense.q)=0 v(xcol.xsense.qb)={vdd}

* ----------------------------------------------------------------------------
* Energy of each access in its own window
* ----------------------------------------------------------------------------
.save i(vdd) i(vdda) v(pre_n) v(xcol.dl) v(xcol.xcell0.a) v(xcol.xcell2.a) v(xcol.xcell3.a)
.tran 100p 90n

.meas tran charge_01        integ par('-(i(vdd) + i(vdda))') from=5n  to=25n
.meas tran charge_00        integ par('-(i(vdd) + i(vdda))') from=25n to=45n
.meas tran charge_10        integ par('-(i(vdd) + i(vdda))') from=45n to=65n
.meas tran charge_00_repeat integ par('-(i(vdd) + i(vdda))') from=65n to=85n
.meas tran write_energy_01_fj        param='charge_01 * vdd * 1e15'
.meas tran write_energy_00_fj        param='charge_00 * vdd * 1e15'
.meas tran write_energy_10_fj        param='charge_10 * vdd * 1e15'
.meas tran write_energy_00_repeat_fj param='charge_00_repeat * vdd * 1e15'
.meas tran write_energy_ratio_pct    param='100 * charge_00 / charge_01'

* Written states, each read once the row's tail is back on
.meas tran a0_after_01 find v(xcol.xcell0.a) at=29n
.meas tran a3_after_00 find v(xcol.xcell3.a) at=49n
.meas tran a0_after_10 find v(xcol.xcell0.a) at=69n
.meas tran a2_after_00 find v(xcol.xcell2.a) at=89n
.meas tran write_state_errors param='(a0_after_01 < 0.5 * vdd) + (a3_after_00 > 0.5 * vdd)
+                                   + (a0_after_10 > 0.5 * vdd) + (a2_after_00 > 0.5 * vdd)'

* Driver pull-down from the start of P0, precharge from the start of P3
.meas tran pull_down_end   when v(xcol.dl)='0.1 * vdd' fall=1 td=5n
.meas tran dl_pull_down_ns param='(pull_down_end - 5n) * 1e9'
.meas tran precharge_end   when v(xcol.dl)='vdd - 0.01' rise=1 td=20n
.meas tran dl_precharge_ns param='(precharge_end - 20n) * 1e9'

* Restore from 0 V to 0.7 V after the PRE_N fall, which the sense
* amplifier's output stage must outrun at the fast corner
.meas tran pre_n_fall      when v(pre_n)='0.5 * vdd' fall=1 td=20n
.meas tran restore_mid     when v(xcol.dl)=0.7 rise=1 td=20n
.meas tran dl_restore_ns   param='(restore_mid - pre_n_fall) * 1e9'

* DL level at the end of every access
.meas tran dl_end_1 find v(xcol.dl) at=24.9n
.meas tran dl_end_2 find v(xcol.dl) at=44.9n
.meas tran dl_end_3 find v(xcol.dl) at=64.9n
.meas tran dl_end_4 find v(xcol.dl) at=84.9n
.meas tran dl_end_low_mv param='1000 * (vdd - min(min(dl_end_1, dl_end_2), min(dl_end_3, dl_end_4)))'

.end
