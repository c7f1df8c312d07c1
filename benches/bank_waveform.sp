* nosdl bank with its controller, waveforms of one read for the datasheet
* ============================================================================
* bank_waveform.sp    one bank read of FFFE, with the replica's lines
* ============================================================================

* The read of bank_read, run through P3, with the replica's lines and the
* data lines of bit 0 (a read of 0) and bit 1 (a read of 1) written out for
* the datasheet's plot. Outside CI.

.include benches/bank_harness.spice
.include benches/bank_state_read.spice

* As in bank_read
.option xtrtol=7 reltol=5e-4

.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_bank_read.vvp"]

.control
* The operating point ends in gmin stepping, so its direct attempt is skipped.
option noopiter
save v(xbank.rwl63) v(xbank.xrep.rwl) v(xbank.xrep.rdl) v(xbank.xrep.done_n)
+    v(xbank.se_buf) v(xbank.pre_n_buf) v(xbank.hi) v(xbank.xc0.dl) v(xbank.xc1.dl)
+    v(dout0) v(dout1)
tran 0.1n 32n

let half = 0.5 * vsupply
meas tran read_start when v(xbank.rwl63)=half rise=1 td=10n
meas tran read_se    when v(xbank.se_buf)=half rise=1 td=$&read_start
meas tran fall_end   when v(dout0)=half fall=1 td=$&read_start
meas tran rise_end   when v(dout1)=half rise=1 td=$&read_start
let read_start_ns = 1e9 * read_start
let se_ns = 1e9 * (read_se - read_start)
let read0_ns = 1e9 * (fall_end - read_start)
let read1_ns = 1e9 * (rise_end - read_start)
print read_start_ns se_ns read0_ns read1_ns

set wr_singlescale
set wr_vecnames
wrdata bank_waveform.dat v(xbank.rwl63) v(xbank.xrep.rwl) v(xbank.xrep.rdl) v(xbank.xrep.done_n)
+ v(xbank.se_buf) v(xbank.pre_n_buf) v(xbank.hi) v(xbank.xc0.dl) v(xbank.xc1.dl) v(dout0) v(dout1)
.endc

.end
