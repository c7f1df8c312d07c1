* nosdl bank column idle with every cell holding 1, array leakage
* ============================================================================
* bank_leakage.sp    idle current of VDDA, a bank column of 1s
* ============================================================================

* The 16 columns of the bank are alike and share only HI, so one column is
* simulated and the array's leakage is 16 times its VDDA current.

.include cells/nosdl_column64.spice

* ----------------------------------------------------------------------------
* Supplies and idle inputs
* ----------------------------------------------------------------------------

VVDD   vdd    0 {vdd}
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* Idle is precharge on with every enable low, as the controller leaves it,
* and the write drivers' enable WDEN_N high.
XLOW  low  vbench 0 sg13g2_tielo
XHIGH high vbench 0 sg13g2_tiehi

XCOL
+ hi low low high low dout vdd vdda 0
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ nosdl_column64
XLOAD load dout vbench 0 sg13g2_inv_1

* Every cell holds 1
.ic v(xcol.xcell0.a)={vdd} v(xcol.xcell0.b)=0 v(xcol.xcell1.a)={vdd} v(xcol.xcell1.b)=0
+ v(xcol.xcell2.a)={vdd} v(xcol.xcell2.b)=0 v(xcol.xcell3.a)={vdd} v(xcol.xcell3.b)=0
+ v(xcol.xcell4.a)={vdd} v(xcol.xcell4.b)=0 v(xcol.xcell5.a)={vdd} v(xcol.xcell5.b)=0
+ v(xcol.xcell6.a)={vdd} v(xcol.xcell6.b)=0 v(xcol.xcell7.a)={vdd} v(xcol.xcell7.b)=0
+ v(xcol.xcell8.a)={vdd} v(xcol.xcell8.b)=0 v(xcol.xcell9.a)={vdd} v(xcol.xcell9.b)=0
+ v(xcol.xcell10.a)={vdd} v(xcol.xcell10.b)=0 v(xcol.xcell11.a)={vdd} v(xcol.xcell11.b)=0
+ v(xcol.xcell12.a)={vdd} v(xcol.xcell12.b)=0 v(xcol.xcell13.a)={vdd} v(xcol.xcell13.b)=0
+ v(xcol.xcell14.a)={vdd} v(xcol.xcell14.b)=0 v(xcol.xcell15.a)={vdd} v(xcol.xcell15.b)=0
+ v(xcol.xcell16.a)={vdd} v(xcol.xcell16.b)=0 v(xcol.xcell17.a)={vdd} v(xcol.xcell17.b)=0
+ v(xcol.xcell18.a)={vdd} v(xcol.xcell18.b)=0 v(xcol.xcell19.a)={vdd} v(xcol.xcell19.b)=0
+ v(xcol.xcell20.a)={vdd} v(xcol.xcell20.b)=0 v(xcol.xcell21.a)={vdd} v(xcol.xcell21.b)=0
+ v(xcol.xcell22.a)={vdd} v(xcol.xcell22.b)=0 v(xcol.xcell23.a)={vdd} v(xcol.xcell23.b)=0
+ v(xcol.xcell24.a)={vdd} v(xcol.xcell24.b)=0 v(xcol.xcell25.a)={vdd} v(xcol.xcell25.b)=0
+ v(xcol.xcell26.a)={vdd} v(xcol.xcell26.b)=0 v(xcol.xcell27.a)={vdd} v(xcol.xcell27.b)=0
+ v(xcol.xcell28.a)={vdd} v(xcol.xcell28.b)=0 v(xcol.xcell29.a)={vdd} v(xcol.xcell29.b)=0
+ v(xcol.xcell30.a)={vdd} v(xcol.xcell30.b)=0 v(xcol.xcell31.a)={vdd} v(xcol.xcell31.b)=0
+ v(xcol.xcell32.a)={vdd} v(xcol.xcell32.b)=0 v(xcol.xcell33.a)={vdd} v(xcol.xcell33.b)=0
+ v(xcol.xcell34.a)={vdd} v(xcol.xcell34.b)=0 v(xcol.xcell35.a)={vdd} v(xcol.xcell35.b)=0
+ v(xcol.xcell36.a)={vdd} v(xcol.xcell36.b)=0 v(xcol.xcell37.a)={vdd} v(xcol.xcell37.b)=0
+ v(xcol.xcell38.a)={vdd} v(xcol.xcell38.b)=0 v(xcol.xcell39.a)={vdd} v(xcol.xcell39.b)=0
+ v(xcol.xcell40.a)={vdd} v(xcol.xcell40.b)=0 v(xcol.xcell41.a)={vdd} v(xcol.xcell41.b)=0
+ v(xcol.xcell42.a)={vdd} v(xcol.xcell42.b)=0 v(xcol.xcell43.a)={vdd} v(xcol.xcell43.b)=0
+ v(xcol.xcell44.a)={vdd} v(xcol.xcell44.b)=0 v(xcol.xcell45.a)={vdd} v(xcol.xcell45.b)=0
+ v(xcol.xcell46.a)={vdd} v(xcol.xcell46.b)=0 v(xcol.xcell47.a)={vdd} v(xcol.xcell47.b)=0
+ v(xcol.xcell48.a)={vdd} v(xcol.xcell48.b)=0 v(xcol.xcell49.a)={vdd} v(xcol.xcell49.b)=0
+ v(xcol.xcell50.a)={vdd} v(xcol.xcell50.b)=0 v(xcol.xcell51.a)={vdd} v(xcol.xcell51.b)=0
+ v(xcol.xcell52.a)={vdd} v(xcol.xcell52.b)=0 v(xcol.xcell53.a)={vdd} v(xcol.xcell53.b)=0
+ v(xcol.xcell54.a)={vdd} v(xcol.xcell54.b)=0 v(xcol.xcell55.a)={vdd} v(xcol.xcell55.b)=0
+ v(xcol.xcell56.a)={vdd} v(xcol.xcell56.b)=0 v(xcol.xcell57.a)={vdd} v(xcol.xcell57.b)=0
+ v(xcol.xcell58.a)={vdd} v(xcol.xcell58.b)=0 v(xcol.xcell59.a)={vdd} v(xcol.xcell59.b)=0
+ v(xcol.xcell60.a)={vdd} v(xcol.xcell60.b)=0 v(xcol.xcell61.a)={vdd} v(xcol.xcell61.b)=0
+ v(xcol.xcell62.a)={vdd} v(xcol.xcell62.b)=0 v(xcol.xcell63.a)={vdd} v(xcol.xcell63.b)=0

* ----------------------------------------------------------------------------
* Leakage
* ----------------------------------------------------------------------------

* The current is averaged over the second half of a transient, after the
* start-up charge of the initial state has settled, and never taken from
* an operating point.
.control
save vvdda#branch v(xcol.xcell5.a)
tran 1n 200n
meas tran i_vdda avg vvdda#branch from=100n to=200n
meas tran a_end  find v(xcol.xcell5.a) at=200n
let column_leakage_ua = -1e6 * i_vdda
let bank_leakage_ua = 16 * column_leakage_ua
let cell_a_end_v = a_end
print column_leakage_ua bank_leakage_ua cell_a_end_v
.endc

.end
