* nosdl bank with its controller, access time and DL at SE
* ============================================================================
* bank_read.sp    one bank read of both values at each corner
* ============================================================================

* Row 63 sits in the group farthest from the control block and reads last of
* its group. The whole bank is simulated, so RWL comes through the trunk,
* group gate and row driver, and SE through the replica. Bit 0 reads 0 with
* DOUT at 1 before it, and the other 15 bits read 1 with DOUT at 0, so one
* read times both edges. Row 63 and the output latches start from the state
* file.

.include benches/bank_harness.spice
.include benches/bank_state_read.spice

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
*   0     10 ns  read   63   FFFE, bit 0 falls and bits 1 to 15 rise
*
* The run stops at 24 ns, in P2 of the read. RWL rises at about 17.1 ns at
* slow, so DOUT has 6.9 ns to cross against an access time limit of 5 ns.
* A read that has not resolved by then leaves a measure empty, and the run
* fails.
.control
* The operating point ends in gmin stepping, so its direct attempt is skipped.
option noopiter
save v(xbank.rwl63) v(xbank.se_buf) v(xbank.xc1.dl)
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.1n 24n
rusage totiter traniter tranpoints trantime

let half = 0.5 * vsupply
meas tran read_start when v(xbank.rwl63)=half rise=1 td=10n
meas tran read_se    when v(xbank.se_buf)=half rise=1 td=$&read_start
meas tran dl_se      find v(xbank.xc1.dl) at=$&read_se
meas tran fall_end   when v(dout0)=half fall=1 td=$&read_start

* The slowest of the 15 bits that rise
let read1_ns = 0
let bit = 1
while bit < 16
  set name = "$&bit"
  meas tran rise_end when v(dout$name)=half rise=1 td=$&read_start
  if rise_end - read_start > read1_ns
    let read1_ns = rise_end - read_start
  end
  let bit = bit + 1
end
let bank_read1_ns = 1e9 * read1_ns
let bank_read0_ns = 1e9 * (fall_end - read_start)
let bank_access_time_ns = 0.5 * (bank_read1_ns + bank_read0_ns + abs(bank_read1_ns - bank_read0_ns))
let bank_se_after_rwl_ns = 1e9 * (read_se - read_start)
let bank_dl_se_full_mv = 1000 * dl_se
print bank_read1_ns bank_read0_ns bank_access_time_ns bank_se_after_rwl_ns bank_dl_se_full_mv
.endc

.end
