column_sense: sense margin at strobe on DL
* ============================================================================
* column_sense.sp    sense amplifier trip point and read margins
* ============================================================================

.include cells/nosdl_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vdda    vdda  0 {vdd}
vbench  vb    0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, one read
* ----------------------------------------------------------------------------
* P0 from 0 to 5 ns, RWL over P1 from 5 ns, SE at the start of P2 (10 ns).
vpre   pre_in  0 pwl(0 0  5n 0  5.1n {vdd})
vrwl0  rwl0_in 0 pulse(0 {vdd} 5n 100p 100p 4.9n 1)
vrwl1  rwl1_in 0 pulse(0 0 5n 100p 100p 4.9n 1)
vse    se_in   0 pwl(0 0  10n 0  10.1n {vdd})
vdlo   dlo_in  0 pwl(0 {vdd}  5n {vdd}  5.1n 0)

xbpre   pre_drv pre_in  vb 0 sg13g2_buf_1
xbrwl0  rwl0    rwl0_in vb 0 sg13g2_buf_2
xbrwl1  rwl1    rwl1_in vb 0 sg13g2_buf_2
xbse    se_drv  se_in   vb 0 sg13g2_buf_1
xtielo  low     vb 0 sg13g2_tielo
xtiehi  high    vb 0 sg13g2_tiehi

* PRE_N and SE come through the macro's own line buffers. The bench once
* drove both lines straight from a buf_8, which pins a line of about 40 fF
* with a time constant of a few ps. On the SPARSE solver that stiff node
* picked up step-to-step noise while PRE_N held the precharge on, and some
* mismatch samples stopped with 'Timestep too small' in the buf_8.
xcpre   pre_drv pre_n vdd 0 nosdl_ctrlbuf_columns
xcse    se_drv  se    vdd 0 nosdl_ctrlbuf_strong

* Gates of the 15 other columns on PRE_N, 0.15 um DL precharge and 0.30 um
* write driver enable each at 1.7 fF/um, and 2 fF of line a column. Their HI
* precharges and sense amplifiers are in the HI shares below.
cpreload pre_n 0 41f

* ----------------------------------------------------------------------------
* Column under test
* ----------------------------------------------------------------------------
xcol
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ hi pre_n se high low dout vdd vdda 0
+ nosdl_column
xload   load dout vb 0 sg13g2_inv_1

* Forces on DL and HI for the trip sweep, disconnected by a large resistance
* for the reads
vforce  force   0 0
rforce  force   xcol.dl 1e12
vhi     hiforce 0 {vdd}
rhi     hiforce hi 1e12

* ----------------------------------------------------------------------------
* HI shares of the 15 other columns, each reading 1
* ----------------------------------------------------------------------------
* Every other column is reduced to its sense amplifier and its share of HI.
* A read 1 leaves its DL near 0 V at strobe, so one buffer that falls with RWL
* stands in for those 15 lines. Their deciding gates draw on HI as their DL
* falls, which is the worst HI for the column under test on a read of 1.
.subckt hi_share HI DL PRE_N SE VB VDD VDDA VSS
xhipre   HI PRE_N VDDA nosdl_precharge
xhiload  HI VSS cap_cmim w=4.1u l=4.1u
chi      HI VSS 1f
xsense   DL HI SE DOUT VDD VSS nosdl_sense
xload    LOAD DOUT VB VSS sg13g2_inv_1
.ends hi_share

xbdlo   dlo dlo_in vb 0 sg13g2_buf_8
xshare1  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare2  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare3  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare4  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare5  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare6  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare7  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare8  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare9  hi dlo pre_n se vb vdd vdda 0 hi_share
xshare10 hi dlo pre_n se vb vdd vdda 0 hi_share
xshare11 hi dlo pre_n se vb vdd vdda 0 hi_share
xshare12 hi dlo pre_n se vb vdd vdda 0 hi_share
xshare13 hi dlo pre_n se vb vdd vdda 0 hi_share
xshare14 hi dlo pre_n se vb vdd vdda 0 hi_share
xshare15 hi dlo pre_n se vb vdd vdda 0 hi_share

* ----------------------------------------------------------------------------
* Cell states, row 0 holds 0 and every other row holds 1
* ----------------------------------------------------------------------------
* DOUT starts at the other value from the one read, so the read must move it.
.param dout_start = {vdd}
.ic v(xcol.xcell0.a)=0 v(xcol.xcell0.b)={vdd}
+ v(xcol.xcell1.a)={vdd} v(xcol.xcell1.b)=0 v(xcol.xcell2.a)={vdd} v(xcol.xcell2.b)=0
+ v(xcol.xcell3.a)={vdd} v(xcol.xcell3.b)=0 v(xcol.xcell4.a)={vdd} v(xcol.xcell4.b)=0
+ v(xcol.xcell5.a)={vdd} v(xcol.xcell5.b)=0 v(xcol.xcell6.a)={vdd} v(xcol.xcell6.b)=0
+ v(xcol.xcell7.a)={vdd} v(xcol.xcell7.b)=0 v(xcol.xcell8.a)={vdd} v(xcol.xcell8.b)=0
+ v(xcol.xcell9.a)={vdd} v(xcol.xcell9.b)=0 v(xcol.xcell10.a)={vdd} v(xcol.xcell10.b)=0
+ v(xcol.xcell11.a)={vdd} v(xcol.xcell11.b)=0 v(xcol.xcell12.a)={vdd} v(xcol.xcell12.b)=0
+ v(xcol.xcell13.a)={vdd} v(xcol.xcell13.b)=0 v(xcol.xcell14.a)={vdd} v(xcol.xcell14.b)=0
+ v(xcol.xcell15.a)={vdd} v(xcol.xcell15.b)=0
+ v(xcol.xsense.q)={dout_start} v(xcol.xsense.qb)={vdd - dout_start}

* ----------------------------------------------------------------------------
* Two reads, then the trip point
* ----------------------------------------------------------------------------
* The deciding gate compares DL with HI and its output is static, so the trip
* point is the DL level at which its output crosses its complement, swept in
* DC with HI held at its level at strobe in each read. Both distances are
* taken on DL.
.save v(xcol.dl) v(hi) v(se) v(dout) v(xcol.xsense.x) v(xcol.xsense.xb)

.control
option noinit
let supply = @vdd[dc]
set supply = "$&supply"
let half = 0.5 * supply
set half = "$&half"
let sweep_low = 0.25 * supply
let sweep_high = 0.95 * supply
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
set failed = 0

* Read 0 of row 0, DOUT from 1
alterparam dout_start = $supply
reset
tran 100p 11.5n
meas tran strobe when v(se)=$half rise=1
meas tran dl_read0 find v(xcol.dl) at=strobe
meas tran hi_read0 find v(hi) at=strobe
meas tran dout_read0 find v(dout) at=11.4n
set dl_read0 = "$&dl_read0"
set hi_read0 = "$&hi_read0"
let hi_dl = (hi_read0 - dl_read0) * 1000
set hi_minus_dl = "$&hi_dl"
if dout_read0 gt $half
  echo "column_sense: the read of 0 resolved as 1"
  set failed = 1
end
destroy all

* Read 1 of row 1, DOUT from 0
alterparam dout_start = 0
reset
alter @vrwl0[pulse] = [ 0 0 5n 100p 100p 4.9n 1 ]
alter @vrwl1[pulse] = [ 0 $supply 5n 100p 100p 4.9n 1 ]
tran 100p 11.5n
meas tran strobe when v(se)=$half rise=1
meas tran dl_read1 find v(xcol.dl) at=strobe
meas tran hi_read1 find v(hi) at=strobe
meas tran dout_read1 find v(dout) at=11.4n
set dl_read1 = "$&dl_read1"
set hi_read1 = "$&hi_read1"
if dout_read1 lt $half
  echo "column_sense: the read of 1 resolved as 0"
  set failed = 1
end
destroy all

* Trip point with HI at each read's level
alter rforce = 1
alter rhi = 1
alter vhi dc = $hi_read0
dc vforce $sweep_low $sweep_high 5m
meas dc trip0 when v(xcol.xsense.x)=v(xcol.xsense.xb)
set trip0 = "$&trip0"
destroy all
alter vhi dc = $hi_read1
dc vforce $sweep_low $sweep_high 5m
meas dc trip1 when v(xcol.xsense.x)=v(xcol.xsense.xb)
set trip1 = "$&trip1"

if $failed eq 0
  let read0 = ($dl_read0 - $trip0) * 1000
  let read1 = ($trip1 - $dl_read1) * 1000
  let margin = read0
  if read1 lt read0
    let margin = read1
  end
  let trip_mv = $trip0 * 1000
  let hi_droop_mv = ($supply - $hi_read1) * 1000
  echo "sense_trip_mv = $&trip_mv"
  echo "sense_read0_mv = $&read0"
  echo "sense_read1_mv = $&read1"
  echo "hi_minus_dl_mv = $hi_minus_dl"
  echo "hi_droop_mv = $&hi_droop_mv"
  echo "sense_margin_mv = $&margin"
end
.endc

.end
