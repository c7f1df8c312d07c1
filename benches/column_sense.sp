column_sense: sense margin at strobe on the DL-side latch node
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
xcpre   pre_drv pre_n vdd 0 nosdl_ctrlbuf_strong
xcse    se_drv  se    vdd 0 nosdl_ctrlbuf_strong

* Gates of the 15 other columns on PRE_N, 0.8 um DL precharge and 0.45 um
* write driver enable each at 1.7 fF/um. Their HI precharges and sense
* amplifiers are in the HI shares below.
cpreload pre_n 0 32f

* ----------------------------------------------------------------------------
* Column under test
* ----------------------------------------------------------------------------
xcol
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ hi pre_n se low low dout vdd vdda 0
+ nosdl_column
xload   load dout vb 0 sg13g2_inv_1

* Bisection force on DL, disconnected by a large resistance for the reads
vforce  force 0 0
rforce  force xcol.dl 1e12

* ----------------------------------------------------------------------------
* HI shares of the 15 other columns, each reading 1
* ----------------------------------------------------------------------------
* Every other column is reduced to its sense amplifier and its share of HI.
* A read 1 leaves its DL near 0 V at strobe, so one buffer that falls with RWL
* stands in for those 15 lines.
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

* The other columns' output latches start at 0 too. Left to the operating
* point they sit at mid-rail, and their late resolution in a trip-search run
* stopped a mismatch sample at typical with 'Timestep too small'.
.ic v(xshare1.xsense.q)=0 v(xshare1.xsense.qb)={vdd} v(xshare2.xsense.q)=0 v(xshare2.xsense.qb)={vdd}
+ v(xshare3.xsense.q)=0 v(xshare3.xsense.qb)={vdd} v(xshare4.xsense.q)=0 v(xshare4.xsense.qb)={vdd}
+ v(xshare5.xsense.q)=0 v(xshare5.xsense.qb)={vdd} v(xshare6.xsense.q)=0 v(xshare6.xsense.qb)={vdd}
+ v(xshare7.xsense.q)=0 v(xshare7.xsense.qb)={vdd} v(xshare8.xsense.q)=0 v(xshare8.xsense.qb)={vdd}
+ v(xshare9.xsense.q)=0 v(xshare9.xsense.qb)={vdd} v(xshare10.xsense.q)=0 v(xshare10.xsense.qb)={vdd}
+ v(xshare11.xsense.q)=0 v(xshare11.xsense.qb)={vdd} v(xshare12.xsense.q)=0 v(xshare12.xsense.qb)={vdd}
+ v(xshare13.xsense.q)=0 v(xshare13.xsense.qb)={vdd} v(xshare14.xsense.q)=0 v(xshare14.xsense.qb)={vdd}
+ v(xshare15.xsense.q)=0 v(xshare15.xsense.qb)={vdd}

* ----------------------------------------------------------------------------
* Trip point by bisection, then the two reads
* ----------------------------------------------------------------------------
.save v(xcol.dl) v(hi) v(xcol.xsense.ndl) v(xcol.xsense.nhi) v(xcol.xsense.sel)

.control
option noinit
let supply = @vdd[dc]
set supply = "$&supply"
let threshold = 0.1 * supply
set threshold = "$&threshold"
let lower = 0.66 * supply
let upper = 0.92 * supply
set low_force = "$&lower"
set high_force = "$&upper"
set ndl_low = "$&lower"
set ndl_high = "$&upper"
set runs = 8
set low_moved = 0
set high_moved = 0
set failed = 0

* Run 0 reads row 0 and run 1 reads row 1. The other runs bisect the forced
* DL level to about 5 mV between 0.66 and 0.92 of VDD. Every corner's trip
* point lay between 0.75 and 0.83 of VDD over 20 samples, so six steps do.
* A search that never moves one end of the range found no trip point
* inside it, and the run stops.
let run = 0
while run lt $runs
  if run lt 2
    alter rforce = 1e12
  else
    alter rforce = 20k
    let middle = ($low_force + $high_force) / 2
    alter vforce dc = $&middle
  end
  if run eq 1
    alter @vrwl0[pulse] = [ 0 0 5n 100p 100p 4.9n 1 ]
    alter @vrwl1[pulse] = [ 0 $supply 5n 100p 100p 4.9n 1 ]
  else
    alter @vrwl0[pulse] = [ 0 $supply 5n 100p 100p 4.9n 1 ]
    alter @vrwl1[pulse] = [ 0 0 5n 100p 100p 4.9n 1 ]
  end
  set saved_run = "$&run"

  tran 100p 11.5n
  let strobe = -1
  meas tran strobe when v(xcol.xsense.sel)=$threshold rise=1
  if strobe lt 0
    echo "column_sense: the local sense enable never rose in run $saved_run"
    set failed = 1
    break
  end
  meas tran ndl_strobe find v(xcol.xsense.ndl) at=$&strobe
  meas tran hi_strobe find v(hi) at=$&strobe
  meas tran dl_strobe find v(xcol.dl) at=$&strobe
  meas tran ndl_end find v(xcol.xsense.ndl) at=11.4n
  meas tran nhi_end find v(xcol.xsense.nhi) at=11.4n
  let falls_low = ndl_end lt nhi_end
  let split = abs(ndl_end - nhi_end)

* A forced level within a few mV of the trip point can leave the latch near
* 0.5 V at slow and cold when the run ends. The bisection then goes by the
* sign of the split, which is the answer that the latch is heading for. The
* two reads must resolve fully.
  if run lt 2
    if split lt 0.5 * $supply
      echo "column_sense: the latch did not resolve in run $saved_run"
      set failed = 1
      break
    end
  end

  if run eq 0
    if falls_low
      echo "column_sense: the read of 0 resolved as 1"
      set failed = 1
      break
    end
    set ndl_read0 = "$&ndl_strobe"
    let hi_dl = (hi_strobe - dl_strobe) * 1000
    set hi_minus_dl = "$&hi_dl"
  end
  if run eq 1
    if falls_low eq 0
      echo "column_sense: the read of 1 resolved as 0"
      set failed = 1
      break
    end
    set ndl_read1 = "$&ndl_strobe"
  end
  if run gt 1
    if falls_low
      set low_force = "$&middle"
      set ndl_low = "$&ndl_strobe"
      set low_moved = 1
    else
      set high_force = "$&middle"
      set ndl_high = "$&ndl_strobe"
      set high_moved = 1
    end
  end

  destroy all
  let run = $saved_run + 1
end

if $failed eq 0
  if $low_moved eq 0 or $high_moved eq 0
    echo "column_sense: the trip point lies outside the search range"
    set failed = 1
  end
end

if $failed eq 0
  let trip = ($ndl_low + $ndl_high) / 2
  let read0 = ($ndl_read0 - trip) * 1000
  let read1 = (trip - $ndl_read1) * 1000
  let margin = read0
  if read1 lt read0
    let margin = read1
  end
  let trip_mv = trip * 1000
  echo "sense_trip_mv = $&trip_mv"
  echo "sense_read0_mv = $&read0"
  echo "sense_read1_mv = $&read1"
  echo "hi_minus_dl_mv = $hi_minus_dl"
  echo "sense_margin_mv = $&margin"
end
.endc

.end
