bank_sense: bank read distances at the replica's SE
* ============================================================================
* bank_sense.sp    bank read distances at the replica's SE
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The replica has supplies of its own, so that its charge can be counted.
vdd     vdd    0 {vdd}
vdda    vdda   0 {vdd}
vrep    vrep   0 {vdd}
vrepa   vrepa  0 {vdd}
vbench  vb     0 {vdd}

* ----------------------------------------------------------------------------
* Controller phases
* ----------------------------------------------------------------------------
* A read of 1 from row A, then a read of 0 from row B, 20 ns apart. Each
* raises PRE_N and SEW over P1 and P2 and RWLEN from P1 to the falling clock
* edge in the middle of P2. The first P0 is cut to 2 ns, because the
* operating point already holds the lines precharged. The run stops 5 ns
* into the second read, once its SE has risen and DOUT has fallen.
vpre    pre_in   0 pwl(0 0  2n 0  2.1n {vdd}  12n {vdd}  12.1n 0  22n 0  22.1n {vdd})
vrwlen  rwlen_in 0 pwl(0 0  2n 0  2.1n {vdd}  9.5n {vdd}  9.6n 0  22n 0  22.1n {vdd})
vsew    sew_in   0 pwl(0 0  2n 0  2.1n {vdd}  12n {vdd}  12.1n 0  22n 0  22.1n {vdd})
vrowa   rowa_in  0 pwl(0 {vdd}  17n {vdd}  17.1n 0)
vrowb   rowb_in  0 pwl(0 0  17n 0  17.1n {vdd})

xbpre   pre_pin   pre_in   vb 0 sg13g2_buf_1
xbrwlen rwlen_pin rwlen_in vb 0 sg13g2_buf_1
xbsew   sew_pin   sew_in   vb 0 sg13g2_buf_1
xbrowa  line_a    rowa_in  vb 0 sg13g2_buf_1
xbrowb  line_b    rowb_in  vb 0 sg13g2_buf_1
xtiehi  no_write  vb 0 sg13g2_tiehi

* Stored node of the 62 idle cells of the column under test. They hold 0
* for the read of 1, the slowest case, and 1 for the read of 0, the case of
* most droop, so the node moves from VDDA to VSS while the second read's P0
* precharges DL.
vstore  stored 0 pwl(0 {vdd}  17n {vdd}  18n 0)

* ----------------------------------------------------------------------------
* Bank line buffers and lines
* ----------------------------------------------------------------------------
xcpre   pre_pin no_write pre_n vdd 0 nosdl_ctrlbuf_precharge
xcrwlen rwlen_pin rwlen_t vdd 0 nosdl_ctrlbuf_group

* Wire of the lines drawn in the columns, from the pin charge of the
* extracted bank column at typical less that of the devices kept here:
* PRE_N 1.61 fF a column and the replica's 1.6 fF, SE 1.05 fF for the
* column under test and 1.35 fF for each column kept as its SE foot
cprew   pre_n 0 27.4f
csew    se    0 21.3f

* RWLEN trunk, 20 um in the control block at 0.17 fF/um and the inputs of
* the seven other group gates, 0.45 um each at 1.7 fF/um
ctrunk  rwlen_t 0 8.8f

* A[2:0] lines of rows A and B, 301.6 um at 0.17 fF/um, the six select
* gates of the seven other rows on each, 0.9 um a row at 1.7 fF/um, and the
* four write select gates of the row itself
cline_a line_a 0 63.0f
cline_b line_b 0 63.0f

* ----------------------------------------------------------------------------
* Row paths, group 7
* ----------------------------------------------------------------------------
* The read parts of the group gate and of the two row drivers. The group
* select has settled before RWLEN rises. WWL and WSB hold still through a
* read, so the cells take them from the rails.
xgroup  vdd rwlen_t rwlen_g vdd 0 group_read
xrowa   line_a rwlen_g rwl_a vdd 0 row_read
xrowb   line_b rwlen_g rwl_b vdd 0 row_read

* Segment wire, 301.6 um at 0.17 fF/um, and the RWLEN_G inputs of the six
* other row drivers, 0.3 um each at 1.7 fF/um. Each RWL carries 1.33 fF a
* column (extracted bank column at typical), of which 0.22 fF is the N5
* gate of its cell: row A has its 16 cells here, row B only one.
cseg    rwlen_g 0 54.3f
crwl_a  rwl_a   0 17.8f
crwl_b  rwl_b   0 21.1f

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* nosdl_replica, with its 63 idle cells kept as their access devices
xrrwl   rwlen_t done_n rrwl vrep 0 nosdl_replica_rwl
xrcell  rdl rrwl vrepa 0 nosdl_replica_cell
xridle1  rdl vrepa 0 idle_pair
xridle2  rdl vrepa 0 idle_pair
xridle3  rdl vrepa 0 idle_pair
xridle4  rdl vrepa 0 idle_pair
xridle5  rdl vrepa 0 idle_pair
xridle6  rdl vrepa 0 idle_pair
xridle7  rdl vrepa 0 idle_pair
xridle8  rdl vrepa 0 idle_pair
xridle9  rdl vrepa 0 idle_pair
xridle10 rdl vrepa 0 idle_pair
xridle11 rdl vrepa 0 idle_pair
xridle12 rdl vrepa 0 idle_pair
xridle13 rdl vrepa 0 idle_pair
xridle14 rdl vrepa 0 idle_pair
xridle15 rdl vrepa 0 idle_pair
xridle16 rdl vrepa 0 idle_pair
xridle17 rdl vrepa 0 idle_pair
xridle18 rdl vrepa 0 idle_pair
xridle19 rdl vrepa 0 idle_pair
xridle20 rdl vrepa 0 idle_pair
xridle21 rdl vrepa 0 idle_pair
xridle22 rdl vrepa 0 idle_pair
xridle23 rdl vrepa 0 idle_pair
xridle24 rdl vrepa 0 idle_pair
xridle25 rdl vrepa 0 idle_pair
xridle26 rdl vrepa 0 idle_pair
xridle27 rdl vrepa 0 idle_pair
xridle28 rdl vrepa 0 idle_pair
xridle29 rdl vrepa 0 idle_pair
xridle30 rdl vrepa 0 idle_pair
xridle31 rdl vrepa 0 idle_pair
xridle32 rdl vrepa 0 idle_pair
xridle33 rdl vrepa 0 idle_pair
xridle34 rdl vrepa 0 idle_pair
xridle35 rdl vrepa 0 idle_pair
xridle36 rdl vrepa 0 idle_pair
xridle37 rdl vrepa 0 idle_pair
xridle38 rdl vrepa 0 idle_pair
xridle39 rdl vrepa 0 idle_pair
xridle40 rdl vrepa 0 idle_pair
xridle41 rdl vrepa 0 idle_pair
xridle42 rdl vrepa 0 idle_pair
xridle43 rdl vrepa 0 idle_pair
xridle44 rdl vrepa 0 idle_pair
xridle45 rdl vrepa 0 idle_pair
xridle46 rdl vrepa 0 idle_pair
xridle47 rdl vrepa 0 idle_pair
xridle48 rdl vrepa 0 idle_pair
xridle49 rdl vrepa 0 idle_pair
xridle50 rdl vrepa 0 idle_pair
xridle51 rdl vrepa 0 idle_pair
xridle52 rdl vrepa 0 idle_pair
xridle53 rdl vrepa 0 idle_pair
xridle54 rdl vrepa 0 idle_pair
xridle55 rdl vrepa 0 idle_pair
xridle56 rdl vrepa 0 idle_pair
xridle57 rdl vrepa 0 idle_pair
xridle58 rdl vrepa 0 idle_pair
xridle59 rdl vrepa 0 idle_pair
xridle60 rdl vrepa 0 idle_pair
xridle61 rdl vrepa 0 idle_pair
xridle62 rdl vrepa 0 idle_pair
xridle63 rdl vrepa 0 idle_pair
xrpre   rdl pre_n vrepa nosdl_precharge64
xrpre2  rdl pre_n vrepa nosdl_precharge
xrdrv   rdl vrep 0 driver_off
crdl    rdl 0 48.1f

xrsense rdl hi pre_n sew_pin se done_n vrep 0 nosdl_replica_sense
crhi    hi    0 3.4f

* ----------------------------------------------------------------------------
* Column under test
* ----------------------------------------------------------------------------
* Row A holds 1 and row B holds 0. DL carries the extracted bank column's
* 46.4 fF of wire, 1.9 fF of it to HI, and 1.7 fF by which the drawn cells'
* diffusions on DL exceed the schematic's.
xcell_a dl rwl_a 0 vdd vdda 0 nosdl_cell
xcell_b dl rwl_b 0 vdd vdda 0 nosdl_cell
xidle1  dl stored 0 idle_pair
xidle2  dl stored 0 idle_pair
xidle3  dl stored 0 idle_pair
xidle4  dl stored 0 idle_pair
xidle5  dl stored 0 idle_pair
xidle6  dl stored 0 idle_pair
xidle7  dl stored 0 idle_pair
xidle8  dl stored 0 idle_pair
xidle9  dl stored 0 idle_pair
xidle10 dl stored 0 idle_pair
xidle11 dl stored 0 idle_pair
xidle12 dl stored 0 idle_pair
xidle13 dl stored 0 idle_pair
xidle14 dl stored 0 idle_pair
xidle15 dl stored 0 idle_pair
xidle16 dl stored 0 idle_pair
xidle17 dl stored 0 idle_pair
xidle18 dl stored 0 idle_pair
xidle19 dl stored 0 idle_pair
xidle20 dl stored 0 idle_pair
xidle21 dl stored 0 idle_pair
xidle22 dl stored 0 idle_pair
xidle23 dl stored 0 idle_pair
xidle24 dl stored 0 idle_pair
xidle25 dl stored 0 idle_pair
xidle26 dl stored 0 idle_pair
xidle27 dl stored 0 idle_pair
xidle28 dl stored 0 idle_pair
xidle29 dl stored 0 idle_pair
xidle30 dl stored 0 idle_pair
xidle31 dl stored 0 idle_pair
xidle32 dl stored 0 idle_pair
xidle33 dl stored 0 idle_pair
xidle34 dl stored 0 idle_pair
xidle35 dl stored 0 idle_pair
xidle36 dl stored 0 idle_pair
xidle37 dl stored 0 idle_pair
xidle38 dl stored 0 idle_pair
xidle39 dl stored 0 idle_pair
xidle40 dl stored 0 idle_pair
xidle41 dl stored 0 idle_pair
xidle42 dl stored 0 idle_pair
xidle43 dl stored 0 idle_pair
xidle44 dl stored 0 idle_pair
xidle45 dl stored 0 idle_pair
xidle46 dl stored 0 idle_pair
xidle47 dl stored 0 idle_pair
xidle48 dl stored 0 idle_pair
xidle49 dl stored 0 idle_pair
xidle50 dl stored 0 idle_pair
xidle51 dl stored 0 idle_pair
xidle52 dl stored 0 idle_pair
xidle53 dl stored 0 idle_pair
xidle54 dl stored 0 idle_pair
xidle55 dl stored 0 idle_pair
xidle56 dl stored 0 idle_pair
xidle57 dl stored 0 idle_pair
xidle58 dl stored 0 idle_pair
xidle59 dl stored 0 idle_pair
xidle60 dl stored 0 idle_pair
xidle61 dl stored 0 idle_pair
xidle62 dl stored 0 idle_pair
xpre    dl pre_n vdda nosdl_precharge64
xdrv    dl vdd 0 driver_off
cdl     dl 0 46.2f
cdlhi   dl hi 1.9f

xhipre  hi pre_n vdda nosdl_precharge
xhiload hi 0 cap_cmim w=4.1u l=4.1u
chi     hi 0 3.4f
xsense  dl hi se dout vdd 0 nosdl_sense
xload   load dout vb 0 sg13g2_inv_1

* Forces on DL and HI for the trip sweep, open for the reads
vforce  force   0 0
rforce  force   dl 1e12
vhi     hiforce 0 {vdd}
rhi     hiforce hi 1e12

* ----------------------------------------------------------------------------
* The 15 other columns
* ----------------------------------------------------------------------------
* Each reads 1 from row A. It keeps its cell as it reads, both precharges
* and its share of HI, and of its sense amplifier the deciding gate with the
* inverter that it drives, as in nosdl_sense, and the SE foot. DL carries
* the rest of the extracted DL as a capacitor, 76.4 fF in all at typical
* less the devices kept. Its cell on row B holds 0, so the read of row B
* moves nothing in it, and its N5 gate is counted on RWL_B.
.subckt other_column HI RWL_A PRE_N SE VDD VDDA VSS
xcell   DL RWL_A VDDA VSS read_cell
xpre    DL PRE_N VDDA nosdl_precharge64
cdl     DL VSS 71.4f
cdlhi   DL HI 1.9f
xhipre  HI PRE_N VDDA nosdl_precharge
xhiload HI VSS cap_cmim w=4.1u l=4.1u
chi     HI VSS 3.4f
XPX     x    DL  HI  VDD sg13_lv_pmos w=0.40u l=0.15u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XNX     x    DL  VSS VSS sg13_lv_nmos w=0.15u l=1.00u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XPY     xb   x   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNY     xb   x   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
XNE     foot SE  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
.ends other_column

xother1  hi rwl_a pre_n se vdd vdda 0 other_column
xother2  hi rwl_a pre_n se vdd vdda 0 other_column
xother3  hi rwl_a pre_n se vdd vdda 0 other_column
xother4  hi rwl_a pre_n se vdd vdda 0 other_column
xother5  hi rwl_a pre_n se vdd vdda 0 other_column
xother6  hi rwl_a pre_n se vdd vdda 0 other_column
xother7  hi rwl_a pre_n se vdd vdda 0 other_column
xother8  hi rwl_a pre_n se vdd vdda 0 other_column
xother9  hi rwl_a pre_n se vdd vdda 0 other_column
xother10 hi rwl_a pre_n se vdd vdda 0 other_column
xother11 hi rwl_a pre_n se vdd vdda 0 other_column
xother12 hi rwl_a pre_n se vdd vdda 0 other_column
xother13 hi rwl_a pre_n se vdd vdda 0 other_column
xother14 hi rwl_a pre_n se vdd vdda 0 other_column
xother15 hi rwl_a pre_n se vdd vdda 0 other_column

* ----------------------------------------------------------------------------
* Reduced cells
* ----------------------------------------------------------------------------
* A cell that reads 1 keeps the devices of nosdl_cell that the read moves.
* Node A stays at VDDA through the read, so inverter A and P2 are left out
* and N2's gate is tied to VDDA, as those of N3 and N4 are to the levels of
* WSB and WWL.
.subckt read_cell DL RWL VDDA VSS
XN2 B  VDDA T   VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.10e-13 ad=5.10e-13 ps=3.68u pd=3.68u
XN3 T  VDDA VSS VSS sg13_lv_nmos w=2.50u l=0.13u ng=1 as=8.50e-13 ad=8.50e-13 ps=5.68u pd=5.68u
XN4 DL VSS  B   VSS sg13_lv_nmos w=0.25u l=0.20u ng=1 as=8.50e-14 ad=8.50e-14 ps=1.18u pd=1.18u
XN5 DL RWL  B   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
.ends read_cell

* The read parts of nosdl_group, select tied on, and of nosdl_rowdrv64,
* device for device
.subckt group_read G RWLEN RWLEN_G VDD VSS
XPR0  NR      G      VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XPR1  NR      RWLEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XNR1  NR      RWLEN  NR0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u
XNR0  NR0     G      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u
XPR   RWLEN_G NR     VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u
XNR   RWLEN_G NR     VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u
.ends group_read

.subckt row_read L RWLEN_G RWL VDD VSS
XPR0  NRWL  L       VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XPR1  NRWL  RWLEN_G VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XNR1  NRWL  RWLEN_G NR0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XNR0  NR0   L       VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u
XPR   RWL   NRWL    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u
XNR   RWL   NRWL    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u
.ends row_read

* An idle cell is its two access devices, gates low, onto its stored node.
.subckt idle_pair DL B VSS
XN4 DL VSS B VSS sg13_lv_nmos w=0.25u l=0.20u ng=1 as=8.50e-14 ad=8.50e-14 ps=1.18u pd=1.18u
XN5 DL VSS B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
.ends idle_pair

* A write driver, held off, is its two devices on the line.
.subckt driver_off DL VDD VSS
XND DL  VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XPT DL  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.10e-14 ad=5.10e-14 ps=0.98u pd=0.98u
.ends driver_off

* ----------------------------------------------------------------------------
* Stored data
* ----------------------------------------------------------------------------
* Every DOUT starts low.
.ic v(xcell_a.a)={vdd} v(xcell_a.b)=0 v(xcell_b.a)=0 v(xcell_b.b)={vdd}
+ v(xsense.q)=0 v(xsense.qb)={vdd}

* ----------------------------------------------------------------------------
* Two reads, then the trip points
* ----------------------------------------------------------------------------
.save v(dl) v(rdl) v(hi) v(se) v(rwl_a) v(rwl_b) v(dout) v(xsense.x) v(xsense.xb)
+ vrep#branch vrepa#branch

.control
* Every operating point of this deck ends in gmin stepping, so the direct
* attempt, a hundred iterations each time, is skipped.
option noinit
option noopiter
let supply = @vdd[dc]
set supply = "$&supply"
let half = 0.5 * supply
set half = "$&half"
set failed = 0

* Trapezoidal integration with the step held to 0.1 ns takes a sixth fewer
* iterations than the gear method with 0.25 ns, and both come within 3 mV
* of DL at SE of a run at reltol 1e-5 in mismatch samples. With 0.25 ns
* the trapezoidal method put SE up to 40 ps early.
option method=trap
tran 0.1n 27n 0 0.1n
let end_time = time[length(time) - 1]
if end_time lt 26.9n
  echo "bank_sense: the transient stopped early"
  set failed = 1
end

* A failed measure keeps the value that it had, so each starts out of range.
let rwl_1 = -1
let se_1 = -1
let dl_1 = -1
let hi_1 = -1
let x_1 = -1
let dl_x = -1
let dout_1 = -1
let out_1 = -1
let q_rep = 1
let q_repa = 1
let dl_p3 = -1
let rdl_p3 = -1
let se_0 = -1
let dl_0 = -1
let hi_0 = -1
let dout_0 = -1
let rwl_0 = -1
let out_0 = -1

* Read of 1, with the other 15 columns reading 1, and the precharge of P3
meas tran rwl_1 when v(rwl_a)=$half rise=1
meas tran se_1 when v(se)=$half rise=1
meas tran dl_1 find v(dl) at=se_1
meas tran hi_1 find v(hi) at=se_1
meas tran x_1 when v(xsense.x)=v(xsense.xb) cross=1
meas tran dl_x find v(dl) at=x_1
meas tran dout_1 find v(dout) at=11.9n
meas tran out_1 when v(dout)=$half rise=1
meas tran q_rep integ vrep#branch from=0 to=17n
meas tran q_repa integ vrepa#branch from=0 to=17n
meas tran dl_p3 find v(dl) at=17n
meas tran rdl_p3 find v(rdl) at=17n

* Read of 0, with the other columns reading 0, so that HI and the trip point
* stay high
meas tran rwl_0 when v(rwl_b)=$half rise=1
meas tran se_0 when v(se)=$half rise=2
meas tran dl_0 find v(dl) at=se_0
meas tran hi_0 find v(hi) at=se_0
meas tran dout_0 find v(dout) at=26.9n
meas tran out_0 when v(dout)=$half fall=1

let lowest = vecmin(rwl_1) * vecmin(se_1) * vecmin(x_1) * vecmin(out_1)
let lowest = lowest * vecmin(rwl_0) * vecmin(se_0) * vecmin(out_0)
if lowest le 0
  echo "bank_sense: a crossing was not found"
  set failed = 1
end
let lowest = vecmin(dl_1 + 0.5) * vecmin(hi_1) * vecmin(dl_x + 0.5) * vecmin(dl_0) * vecmin(hi_0)
let lowest = lowest * vecmin(dl_p3) * vecmin(rdl_p3)
if lowest le 0
  echo "bank_sense: a level was not found"
  set failed = 1
end
if q_rep ge 0
  echo "bank_sense: the replica charge was not found"
  set failed = 1
end
if dout_1 lt $half
  echo "bank_sense: the read of 1 resolved as 0"
  set failed = 1
end
if dout_0 gt $half
  echo "bank_sense: the read of 0 resolved as 1"
  set failed = 1
end

let se_ns = (se_1 - rwl_1) * 1e9
let access_ns = vecmax(out_1 - rwl_1) * 1e9
if out_0 - rwl_0 gt out_1 - rwl_1
  let access_ns = (out_0 - rwl_0) * 1e9
end
let dl_se_mv = dl_1 * 1000
let hi_droop_mv = (supply - hi_1) * 1000
let replica_ff = -(q_rep + q_repa) / supply * 1e15
let dl_restore_mv = (supply - dl_p3) * 1000
let rdl_restore_mv = (supply - rdl_p3) * 1000
set read1_dl = "$&dl_1"
set read0_dl = "$&dl_0"
set hi_1 = "$&hi_1"
set hi_0 = "$&hi_0"
set dl_x = "$&dl_x"
set dl_se_mv = "$&dl_se_mv"
set se_ns = "$&se_ns"
set access_ns = "$&access_ns"
set hi_droop_mv = "$&hi_droop_mv"
set replica_ff = "$&replica_ff"
set dl_restore_mv = "$&dl_restore_mv"
set rdl_restore_mv = "$&rdl_restore_mv"

* Trip points, with HI at its level at SE in each read, from one sweep of
* DL at two levels of HI, which pays for the operating point once. DL falls
* through the deciding gate's trip faster than x follows, so x crosses xb
* 30 to 160 mV below the trip, and the sweep starts just below that
* crossing. The trip moves with HI by less than HI does, which bounds the
* sweep for the read of 0. DL jumps back between the two halves, where x
* rises through xb, so each trip is a fall of x through xb.
* The sweep converges at reltol 1e-3 in a sixth fewer iterations and finds
* the same trip points to 0.1 mV.
if $failed eq 0
  alter rforce = 1
  alter rhi = 1
  option reltol=1e-3
  let start = $dl_x - 0.005
  let stop = $dl_x + 0.19 + abs($hi_0 - $hi_1)
  let hi_step = $hi_0 - $hi_1
  let hi_stop = $hi_0 + 0.5 * hi_step
  dc vforce $&start $&stop 5m vhi $hi_1 $&hi_stop $&hi_step
  let trip_1 = -1
  let trip_0 = -1
  meas dc trip_1 when v(xsense.x)=v(xsense.xb) fall=1
  meas dc trip_0 when v(xsense.x)=v(xsense.xb) fall=2
  set trip_1 = "$&trip_1"
  set trip_0 = "$&trip_0"
  if $trip_1 le 0
    echo "bank_sense: the trip point of the read of 1 was not found"
    set failed = 1
  end
  if $trip_0 le 0
    echo "bank_sense: the trip point of the read of 0 was not found"
    set failed = 1
  end
end

* Time for DL of the read of 1 to pass 60 mV below the trip point
if $failed eq 0
  setplot tran1
  let past = $trip_1 - 0.06
  let dl_past = -1
  meas tran dl_past when v(dl)=$&past fall=1
  if dl_past le 0
    echo "bank_sense: DL did not pass the trip point"
    set failed = 1
  end
  let past_ns = (dl_past - rwl_1) * 1e9
  set past_ns = "$&past_ns"
end
rusage all

if $failed eq 0
  let read1 = ($trip_1 - $read1_dl) * 1000
  let read0 = ($read0_dl - $trip_0) * 1000
  let trip_mv = $trip_1 * 1000
  echo "bank_read0_mv = $&read0"
  echo "bank_read1_mv = $&read1"
  echo "bank_dl_se_mv = $dl_se_mv"
  echo "bank_trip_mv = $&trip_mv"
  echo "bank_hi_droop_mv = $hi_droop_mv"
  echo "bank_se_ns = $se_ns"
  echo "bank_dl_past_ns = $past_ns"
  echo "bank_access_ns = $access_ns"
  echo "bank_replica_ff = $replica_ff"
  echo "bank_dl_restore_mv = $dl_restore_mv"
  echo "bank_rdl_restore_mv = $rdl_restore_mv"
end
.endc
.end
