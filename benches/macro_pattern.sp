* nosdl macro with its controller, 64-access pattern
* ============================================================================
* macro_pattern.sp    whole macro writes and reads the checkerboard
* ============================================================================

.include benches/macro_harness.spice
.include benches/macro_state0.spice

* XSPICE cuts the truncation tolerance to 1 wherever a d_cosim instance is
* present. The analog default of 7 is restored here, and the relative
* tolerance is 5e-4, as in every whole-macro and whole-bank bench, five
* times the configuration's 1e-4, to keep a whole-macro transient short. At
* ngspice's default of 1e-3 the slow corner stopped at 998 ns with a time
* step of 6e-22 s (design failure notes, section 8.6).
.option xtrtol=7 reltol=5e-4

* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_cosim.vvp"]

* ----------------------------------------------------------------------------
* Run and energy window
* ----------------------------------------------------------------------------

.control
save v(window) vvdd#branch vvdda#branch
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

tran 0.5n 1320n
rusage totiter traniter tranpoints accept rejected trantime lutime

let half = 0.5 * vsupply
meas tran t_start when v(window)=half rise=1
meas tran t_end   when v(window)=half fall=1
meas tran q_vdd  integ vvdd#branch  from=t_start to=t_end
meas tran q_vdda integ vvdda#branch from=t_start to=t_end
let pattern_energy_pj = -1e12 * vsupply * (q_vdd + q_vdda)
print pattern_energy_pj

* DOUT for the post script
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(window) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
