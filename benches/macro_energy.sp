* nosdl macro with its controller, read energy of all-0 and all-1 words
* ============================================================================
* macro_energy.sp    read energy of an all-0 and an all-1 word
* ============================================================================

.include benches/macro_harness.spice
.include benches/macro_state0.spice

* XSPICE cuts the truncation tolerance to 1 wherever a d_cosim instance is
* present. The analog default of 7 is restored here. The relative tolerance
* is 5e-4, as in every whole-macro and whole-bank bench, five times the
* configuration's 1e-4 to keep the transient short. At 1e-3 the pattern
* bench stopped at slow on a time step below the resolution of time.
.option xtrtol=7 reltol=5e-4

* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_energy.vvp"]

* ----------------------------------------------------------------------------
* Run and read energies
* ----------------------------------------------------------------------------

* Accesses 0 to 3 write 0000, FFFF, FFFE and 0001 to words 0 to 3. Accesses
* 5 and 7 are the second reads of words 0 and 1. Each access is 20 ns long
* from its precharge phase.
.control
save v(window) vvdd#branch vvdda#branch
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

tran 0.5n 240n

let half = 0.5 * vsupply
meas tran t_start when v(window)=half rise=1
let zero_from = t_start + 100n
let zero_to   = t_start + 120n
let one_to    = t_start + 160n
meas tran q_zero_vdd  integ vvdd#branch  from=zero_from to=zero_to
meas tran q_zero_vdda integ vvdda#branch from=zero_from to=zero_to
meas tran q_one_vdd   integ vvdd#branch  from=140n+t_start to=one_to
meas tran q_one_vdda  integ vvdda#branch from=140n+t_start to=one_to
let read_energy_0_pj = -1e12 * vsupply * (q_zero_vdd + q_zero_vdda)
let read_energy_1_pj = -1e12 * vsupply * (q_one_vdd + q_one_vdda)
let read_energy_ratio_pct = 100 * read_energy_0_pj / read_energy_1_pj
print read_energy_0_pj read_energy_1_pj read_energy_ratio_pct

* DOUT for the post script
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(window) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
