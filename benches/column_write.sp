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
* Stimulus, five writes of 20 ns
* ----------------------------------------------------------------------------
* Writes: 1 to row 1, 1 to row 0, 0 to row 2, 0 to row 3, 0 to row 0.
* Each measured write follows a write of the same data to another row, so
* that its P0 restores exactly the charge that it takes itself.
vpre   pre_in  0 pwl(0 0  5n 0  5.05n {vdd}  20n {vdd}  20.05n 0  25n 0  25.05n {vdd}
+                     40n {vdd}  40.05n 0  45n 0  45.05n {vdd}  60n {vdd}  60.05n 0  65n 0
+                     65.05n {vdd}  80n {vdd}  80.05n 0  85n 0  85.05n {vdd}  100n {vdd}  100.05n 0)
vwden  wden_in 0 pwl(0 0  5n 0  5.05n {vdd}  15n {vdd}  15.05n 0  25n 0  25.05n {vdd}
+                     35n {vdd}  35.05n 0  45n 0  45.05n {vdd}  55n {vdd}  55.05n 0  65n 0
+                     65.05n {vdd}  75n {vdd}  75.05n 0  85n 0  85.05n {vdd}  95n {vdd}  95.05n 0)
vdinb  dinb_in 0 pwl(0 0  40n 0  40.05n {vdd})
vwwl0  wwl0_in 0 pwl(0 0  30n 0  30.05n {vdd}  35n {vdd}  35.05n 0  90n 0  90.05n {vdd}  95n {vdd}  95.05n 0)
vwwl1  wwl1_in 0 pwl(0 0  10n 0  10.05n {vdd}  15n {vdd}  15.05n 0)
vwwl2  wwl2_in 0 pwl(0 0  50n 0  50.05n {vdd}  55n {vdd}  55.05n 0)
vwwl3  wwl3_in 0 pwl(0 0  70n 0  70.05n {vdd}  75n {vdd}  75.05n 0)
vwsb0  wsb0_in 0 pwl(0 {vdd}  25n {vdd}  25.05n 0  40n 0  40.05n {vdd}  85n {vdd}  85.05n 0  100n 0  100.05n {vdd})
vwsb1  wsb1_in 0 pwl(0 {vdd}  5n {vdd}  5.05n 0  20n 0  20.05n {vdd})
vwsb2  wsb2_in 0 pwl(0 {vdd}  45n {vdd}  45.05n 0  60n 0  60.05n {vdd})
vwsb3  wsb3_in 0 pwl(0 {vdd}  65n {vdd}  65.05n 0  80n 0  80.05n {vdd})

* ----------------------------------------------------------------------------
* Drivers on the bench supply
* ----------------------------------------------------------------------------
xbpre   pre_n pre_in  vb 0 sg13g2_buf_4
xbwden  wden  wden_in vb 0 sg13g2_buf_2
xbdinb  dinb  dinb_in vb 0 sg13g2_buf_2
xbwwl0  wwl0  wwl0_in vb 0 sg13g2_buf_2
xbwwl1  wwl1  wwl1_in vb 0 sg13g2_buf_2
xbwwl2  wwl2  wwl2_in vb 0 sg13g2_buf_2
xbwwl3  wwl3  wwl3_in vb 0 sg13g2_buf_2
xbwsb0  wsb0  wsb0_in vb 0 sg13g2_buf_2
xbwsb1  wsb1  wsb1_in vb 0 sg13g2_buf_2
xbwsb2  wsb2  wsb2_in vb 0 sg13g2_buf_2
xbwsb3  wsb3  wsb3_in vb 0 sg13g2_buf_2
xtielo  low   vb 0 sg13g2_tielo
xtiehi  high  vb 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Column, DOUT loaded with one gate
* ----------------------------------------------------------------------------
xcol
+ low low low low low low low low low low low low low low low low
+ wwl0 wwl1 wwl2 wwl3 low low low low low low low low low low low low
+ wsb0 wsb1 wsb2 wsb3 high high high high high high high high high high high high
+ hi pre_n low wden dinb dout vdd vdda 0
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
* Energy and written states
* ----------------------------------------------------------------------------
.save i(vdd) i(vdda) v(xcol.xcell0.a) v(xcol.dl)
.tran 100p 105n

.meas tran charge_01 integ par('-(i(vdd) + i(vdda))') from=20n to=40n
.meas tran charge_00 integ par('-(i(vdd) + i(vdda))') from=60n to=80n
.meas tran write_energy_01_fj param='charge_01 * vdd * 1e15'
.meas tran write_energy_00_fj param='charge_00 * vdd * 1e15'
.meas tran write_energy_ratio_pct param='100 * charge_00 / charge_01'

* A of row 0 after its 0->1 write and after its 1->0 write
.meas tran a_after_01 find v(xcol.xcell0.a) at=39.5n
.meas tran a_after_10 find v(xcol.xcell0.a) at=104.5n
.meas tran write_state_errors param='(a_after_01 < 0.5 * vdd) + (a_after_10 > 0.5 * vdd)'

* Driver pull-down from the start of P1, precharge from the start of P0
.meas tran pull_down_end   when v(xcol.dl)='0.1 * vdd' fall=1 td=25n
.meas tran dl_pull_down_ns param='(pull_down_end - 25n) * 1e9'
.meas tran precharge_end   when v(xcol.dl)='vdd - 0.01' rise=1 td=40n
.meas tran dl_precharge_ns param='(precharge_end - 40n) * 1e9'

.end
