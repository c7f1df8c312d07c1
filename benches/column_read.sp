* nosdl read access time of column 0, with the macro run by its controller
* ============================================================================
* column_read.sp    read access time and DOUT held through a write
* ============================================================================

* The column is read inside the whole macro, so RWL comes through the
* control buffer, decoder and row driver and SE through its own buffer,
* each with the full 16-column line load. The skew between them is part of
* the access time.

.include benches/macro_harness.spice
.include benches/macro_state_read.spice

* XSPICE cuts the truncation tolerance to 1 wherever a d_cosim instance is
* present, so the analog default of 7 is restored here.
.option xtrtol=7

* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_read.vvp"]

* DOUT0 starts high, so that the read of 0 moves it
.ic v(xmacro.xc0.xsense_q)={vdd} v(xmacro.xc0.xsense_qb)=0

* ----------------------------------------------------------------------------
* Access time and DOUT through the write
* ----------------------------------------------------------------------------

* Access  start  kind   word  bit 0
*   0     15 ns  read    0     0, DOUT0 falls
*   1     35 ns  write   0     1, DL0 driven low while DOUT0 holds 0
*   2     55 ns  read    0     1, DOUT0 rises
.control
save v(xmacro.rwl0) v(xmacro.se_buf) v(xmacro.xc0.dl) v(dout0)
tran 0.1n 72n
rusage totiter

let half = 0.5 * vsupply
let near_top = 0.9 * vsupply
meas tran read0_start when v(xmacro.rwl0)=half rise=1
meas tran read0_end   when v(dout0)=half fall=1 td=$&read0_start
meas tran read1_start when v(xmacro.rwl0)=half rise=2
meas tran read1_end   when v(dout0)=half rise=1 td=$&read1_start
meas tran strobe0     when v(xmacro.se_buf)=half rise=1 td=$&read0_start
let read0_ns = 1e9 * (read0_end - read0_start)
let read1_ns = 1e9 * (read1_end - read1_start)
let access_time_ns = 0.5 * (read0_ns + read1_ns + abs(read0_ns - read1_ns))
let strobe_after_rwl_ns = 1e9 * (strobe0 - read0_start)
print read0_ns read1_ns access_time_ns strobe_after_rwl_ns

* The read of 0 leaves DOUT0 low. It must stay there from the SE fall of
* that read to the next read's strobe, a window that spans the whole write.
meas tran strobe0_end when v(xmacro.se_buf)=half fall=1 td=$&read0_start
meas tran strobe1     when v(xmacro.se_buf)=half rise=1 td=$&read1_start
meas tran dl_fall     when v(xmacro.xc0.dl)=near_top fall=1 td=$&strobe0_end
meas tran dout_held   find v(dout0) at=$&strobe0_end
meas tran dout_top    max v(dout0) from=$&strobe0_end to=$&strobe1
let dout_glitch_mv = 1000 * (dout_top - dout_held)
let dl_fall_after_se_ns = 1e9 * (dl_fall - strobe0_end)
print dout_glitch_mv dl_fall_after_se_ns
.endc

.end
