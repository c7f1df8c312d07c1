* nosdl read waveforms of column 0, with the macro run by its controller
* ============================================================================
* read_waveform.sp    read 0 and read 1 waveforms for the datasheet
* ============================================================================

* The accesses of column_read, a read of 0, a write of 1 and a read of 1 to
* word 0, with the waveforms written out for the plots.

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

.control
save v(xmacro.rwl0) v(xmacro.se_buf) v(xmacro.xc0.dl) v(dout0) v(xmacro.hi) v(xmacro.xc0.xsense_x) v(xmacro.xc0.xsense_xb) v(xmacro.xc0.xsense_q) v(xmacro.xc0.xsense_qb)
tran 0.1n 76n
rusage totiter

* Waveforms
wrdata read_waveform.dat v(xmacro.rwl0) v(xmacro.se_buf) v(xmacro.xc0.dl) v(dout0) v(xmacro.hi) v(xmacro.xc0.xsense_x) v(xmacro.xc0.xsense_xb) v(xmacro.xc0.xsense_q) v(xmacro.xc0.xsense_qb)

* Access times
let half = 0.5 * vsupply
meas tran read0_start when v(xmacro.rwl0)=half rise=1
meas tran read0_end   when v(dout0)=half fall=1 td=$&read0_start
meas tran read1_start when v(xmacro.rwl0)=half rise=2
meas tran read1_end   when v(dout0)=half rise=1 td=$&read1_start
let read0_start_ns = 1e9 * read0_start
let read1_start_ns = 1e9 * read1_start
let read0_ns = 1e9 * (read0_end - read0_start)
let read1_ns = 1e9 * (read1_end - read1_start)
print read0_start_ns read1_start_ns read0_ns read1_ns
.endc

.end
