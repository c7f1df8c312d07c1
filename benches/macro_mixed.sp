* nosdl macro with its controller, 8 writes and reads over random data
* ============================================================================
* macro_mixed.sp    whole macro writes and reads back random words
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
+ sim_args=["../../../../../../build/rtl/nosdl_mixed.vvp"]

* Every odd access reads back the word that the write before it wrote
* (benches/streams/mixed.txt), and the post script checks those reads.

* ----------------------------------------------------------------------------
* Run and energy window
* ----------------------------------------------------------------------------

.control
save v(window) vvdd#branch vvdda#branch
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

tran 0.5n 200n
rusage totiter traniter tranpoints accept rejected trantime lutime

let half = 0.5 * vsupply
meas tran t_start when v(window)=half rise=1
meas tran t_end   when v(window)=half fall=1
meas tran q_vdd  integ vvdd#branch  from=t_start to=t_end
meas tran q_vdda integ vvdda#branch from=t_start to=t_end
let mixed_energy_pj = -1e12 * vsupply * (q_vdd + q_vdda)
print mixed_energy_pj

* DOUT for the post script
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(window) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
