bank_handshake: bank precharge line and write driver enable at both ends of a write
* ============================================================================
* bank_handshake.sp    bank precharge and write enable handover
* ============================================================================

vdd     vdd    0 {vdd}
vdda    vdda   0 {vdd}
vbench  vb     0 {vdd}

* ----------------------------------------------------------------------------
* PRE_N and WDEN
* ----------------------------------------------------------------------------
* A read, then three writes: PRE_N and WDEN together, WDEN 0.5 ns ahead of
* PRE_N at the start and 0.5 ns behind it at the end, and the reverse. The
* controller moves both on one clock edge, so the skews cover the kit
* buffers' spread and more.
vpre    pre_in  0 pwl(0 0  5n 0  5.1n {vdd}  15n {vdd}  15.1n 0
+                     20n 0  20.1n {vdd}  35n {vdd}  35.1n 0
+                     40.5n 0  40.6n {vdd}  55n {vdd}  55.1n 0
+                     60n 0  60.1n {vdd}  75.5n {vdd}  75.6n 0)
vwden   wden_in 0 pwl(0 0  20n 0  20.1n {vdd}  35n {vdd}  35.1n 0
+                     40n 0  40.1n {vdd}  55.5n {vdd}  55.6n 0
+                     60.5n 0  60.6n {vdd}  75n {vdd}  75.1n 0)
xbpre   pre_n pre_in  vb 0 sg13g2_buf_1
xbwden  wden  wden_in vb 0 sg13g2_buf_1
xtielo  low   vb 0 sg13g2_tielo

* ----------------------------------------------------------------------------
* Line buffers
* ----------------------------------------------------------------------------
xcpre   pre_n wden_n line vdd 0 nosdl_ctrlbuf_precharge
xcwden  wden line wden_n vdd 0 nosdl_ctrlbuf_wden

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------
* The precharge line serves 16 bank columns and the replica, a DL and an HI
* precharge each, with 27.4 fF of wire and about 1 fF of the replica's DONE
* clear gates. WDEN_N serves the 16 write drivers with 1.37 fF of wire a
* column. Each DL is a capacitor at VDDA, each driver writes 1.
.subckt column_load LINE WDEN_N DINB VDD VDDA VSS
xpdl    dl LINE VDDA nosdl_precharge64
xphi    hi LINE VDDA nosdl_precharge
xdrv    dl DINB WDEN_N VDD VSS nosdl_wdrv
cdl     dl VSS 87f
chi     hi VSS 4f
.ends column_load

xload1  line wden_n low vdd vdda 0 column_load
xload2  line wden_n low vdd vdda 0 column_load
xload3  line wden_n low vdd vdda 0 column_load
xload4  line wden_n low vdd vdda 0 column_load
xload5  line wden_n low vdd vdda 0 column_load
xload6  line wden_n low vdd vdda 0 column_load
xload7  line wden_n low vdd vdda 0 column_load
xload8  line wden_n low vdd vdda 0 column_load
xload9  line wden_n low vdd vdda 0 column_load
xload10 line wden_n low vdd vdda 0 column_load
xload11 line wden_n low vdd vdda 0 column_load
xload12 line wden_n low vdd vdda 0 column_load
xload13 line wden_n low vdd vdda 0 column_load
xload14 line wden_n low vdd vdda 0 column_load
xload15 line wden_n low vdd vdda 0 column_load
xload16 line wden_n low vdd vdda 0 column_load
xrpdl   rdl line vdda nosdl_precharge64
xrpdl2  rdl line vdda nosdl_precharge
crdl    rdl 0 87f
cline   line 0 28.4f
cwden   wden_n 0 21.9f

* ----------------------------------------------------------------------------
* Gaps and extra edges
* ----------------------------------------------------------------------------
.control
save v(line) v(wden_n)
tran 0.02n 80n
let half = 0.5 * @vdd[dc]

* A failed measure keeps the value that it had, so each starts out of range.
let read_on = -1
meas tran read_on when v(line)=half fall=1 td=15n

* At the start of a write the precharge must be off before the drivers are
* on, and at its end the drivers off before the precharge is on.
let gap = 1
compose starts values 20n 40n 60n
compose ends   values 35n 55n 75n
let write = 0
while write < 3
  let line_up = -1
  let driver_on = -1
  let driver_off = -1
  let line_down = -1
  let from = starts[write] - 0.5n
  let to = ends[write] - 0.5n
  meas tran line_up    when v(line)=half rise=1 td=$&from
  meas tran driver_on  when v(wden_n)=half fall=1 td=$&from
  meas tran driver_off when v(wden_n)=half rise=1 td=$&to
  meas tran line_down  when v(line)=half fall=1 td=$&to
  if line_up lt 0 or driver_on lt 0 or driver_off lt 0 or line_down lt 0
    echo "bank_handshake: an edge of write $&write was not found"
    let gap = -1
  else
    let on_gap = driver_on - line_up
    let off_gap = line_down - driver_off
    echo "write $&write: drivers on $&on_gap s after the line, precharge on $&off_gap s after the drivers"
    let gap = (gap + on_gap - abs(gap - on_gap)) / 2
    let gap = (gap + off_gap - abs(gap - off_gap)) / 2
  end
  let write = write + 1
end

* Four rises and four falls of the line, three of each of WDEN_N
let points = length(time)
let line_high = v(line) gt half
let enable_high = v(wden_n) gt half
let line_edges = mean(abs(line_high[1,points-1] - line_high[0,points-2])) * (points - 1)
let enable_edges = mean(abs(enable_high[1,points-1] - enable_high[0,points-2])) * (points - 1)
let handshake_extra_edges = abs(line_edges - 8) + abs(enable_edges - 6)

if read_on lt 0
  echo "bank_handshake: the precharge did not turn on after the read"
else
  let handshake_gap_ns = 1e9 * gap
  let handshake_read_on_ns = 1e9 * (read_on - 15n)
  print handshake_gap_ns handshake_read_on_ns handshake_extra_edges
end
.endc
.end
