* nosdl bank with its controller, access time and DL at SE
* ============================================================================
* bank_read.sp    bank reads both ways at each corner
* ============================================================================

* Row 63 sits in the group farthest from the control block and reads last of
* its group. The whole bank is simulated, so RWL comes through the trunk,
* group gate and row driver, and SE through the replica.

.include benches/bank_harness.spice
.include benches/bank_latches.spice

* XSPICE cuts the truncation tolerance to 1 wherever a d_cosim instance is
* present. The analog default of 7 is restored here, and the relative
* tolerance is 5e-4, as in every whole-macro and whole-bank bench.
.option xtrtol=7 reltol=5e-4

* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_bank_read.vvp"]

* ----------------------------------------------------------------------------
* Access time and DL at SE
* ----------------------------------------------------------------------------

* Access  start  kind   row  word
*   0     15 ns  write  62   0000
*   1     35 ns  write  63   FFFF
*   2     55 ns  read   63   FFFF, every DOUT rises from the state file's 0
*   3     75 ns  read   62   0000, every DOUT falls
.control
save v(xbank.rwl62) v(xbank.rwl63) v(xbank.se_buf) v(xbank.xc0.dl)
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.1n 98n
rusage totiter traniter tranpoints trantime

let half = 0.5 * vsupply
meas tran one_start  when v(xbank.rwl63)=half rise=1 td=50n
meas tran zero_start when v(xbank.rwl62)=half rise=1 td=70n
meas tran one_se     when v(xbank.se_buf)=half rise=1 td=$&one_start
meas tran zero_se    when v(xbank.se_buf)=half rise=1 td=$&zero_start
meas tran dl_one_se  find v(xbank.xc0.dl) at=$&one_se
meas tran dl_zero_se find v(xbank.xc0.dl) at=$&zero_se

* The slowest of the 16 bits, both ways
let read1_ns = 0
let read0_ns = 0
let bit = 0
while bit < 16
  set name = "$&bit"
  meas tran rise_end when v(dout$name)=half rise=1 td=$&one_start
  meas tran fall_end when v(dout$name)=half fall=1 td=$&zero_start
  if rise_end - one_start > read1_ns
    let read1_ns = rise_end - one_start
  end
  if fall_end - zero_start > read0_ns
    let read0_ns = fall_end - zero_start
  end
  let bit = bit + 1
end
let bank_read1_ns = 1e9 * read1_ns
let bank_read0_ns = 1e9 * read0_ns
let bank_access_time_ns = 0.5 * (bank_read1_ns + bank_read0_ns + abs(bank_read1_ns - bank_read0_ns))
let bank_se_after_rwl_ns = 1e9 * (one_se - one_start)
let bank_dl_se_full_mv = 1000 * dl_one_se
let bank_dl_read0_se_mv = 1000 * dl_zero_se
print bank_read1_ns bank_read0_ns bank_access_time_ns bank_se_after_rwl_ns
print bank_dl_se_full_mv bank_dl_read0_se_mv
.endc

.end
