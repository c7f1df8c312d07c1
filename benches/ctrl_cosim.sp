* nosdl controller alone in d_cosim, phase table
* ============================================================================
* ctrl_cosim.sp    controller smoke testbench through d_cosim
* ============================================================================


* ----------------------------------------------------------------------------
* Bench supply, clock and reset
* ----------------------------------------------------------------------------

VBENCH vbench 0 {vdd}

VCLK   clk_src 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
VRST   rst_src 0 pwl(0 0 11n 0 11.1n {vdd})
XCLK   clk_pin   clk_src vbench 0 sg13g2_buf_1
XRST   rst_pin   rst_src vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Controller in d_cosim
* ----------------------------------------------------------------------------

* Clock and reset cross at one threshold. A band between in_low and in_high
* would pass each edge through an unknown state, and Icarus counts both
* 0->x and x->1 as a posedge.
AEDGE [clk_pin rst_pin] [clk_d rst_d] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

ACTRL [rst_d clk_d]
+     [done_d window_d
+      din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+      din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+      wden_d wwlen_d wsen_d se_d rwlen_d pre_n_d a3_d a2_d a1_d a0_d] ctrl_image
* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_cosim.vvp"]

* ----------------------------------------------------------------------------
* Outputs into kit gates
* ----------------------------------------------------------------------------

ABACK [window_d pre_n_d rwlen_d se_d wsen_d wwlen_d wden_d a0_d din0_d]
+     [window_a pre_n_a rwlen_a se_a wsen_a wwlen_a wden_a a0_a din0_a] back_bridge
.model back_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

XWINDOW window window_a vbench 0 sg13g2_buf_1
XPRE_N  pre_n  pre_n_a  vbench 0 sg13g2_buf_1
XRWLEN  rwlen  rwlen_a  vbench 0 sg13g2_buf_1
XSE     se     se_a     vbench 0 sg13g2_buf_1
XWSEN   wsen   wsen_a   vbench 0 sg13g2_buf_1
XWWLEN  wwlen  wwlen_a  vbench 0 sg13g2_buf_1
XWDEN   wden   wden_a   vbench 0 sg13g2_buf_1
XA0     a0     a0_a     vbench 0 sg13g2_buf_1
XDIN0   din0   din0_a   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Phase table
* ----------------------------------------------------------------------------

* Access 0 writes word 0 and access 16 is the first read. Each figure is
* an interval in ns from the edge of the access named in it.
.control
save v(vbench) v(window) v(pre_n) v(rwlen) v(se) v(wsen) v(wwlen) v(wden) v(a0)

tran 0.5n 1320n

let half = 0.5 * v(vbench)[0]
meas tran t_win      when v(window)=half rise=1
meas tran t_win_end  when v(window)=half fall=1
meas tran t_wsen_r   when v(wsen)=half  rise=1
meas tran t_wsen_f   when v(wsen)=half  fall=1
meas tran t_wden_r   when v(wden)=half  rise=1
meas tran t_wden_f   when v(wden)=half  fall=1
meas tran t_wwlen_r  when v(wwlen)=half rise=1
meas tran t_wwlen_f  when v(wwlen)=half fall=1
meas tran t_pre_w_r  when v(pre_n)=half rise=1
meas tran t_pre_w_f  when v(pre_n)=half fall=1
meas tran t_rwlen_r  when v(rwlen)=half rise=1
meas tran t_rwlen_f  when v(rwlen)=half fall=1
meas tran t_se_r     when v(se)=half    rise=1
meas tran t_se_f     when v(se)=half    fall=1
meas tran t_pre_r_r  when v(pre_n)=half rise=17
meas tran t_pre_r_f  when v(pre_n)=half fall=17
meas tran t_a0_r     when v(a0)=half    rise=1

let t_read = t_win + 320n
let window_ns = 1e9*(t_win_end - t_win)
let write_wsen_rise_ns = 1e9*(t_wsen_r - t_win)
let write_wden_rise_ns = 1e9*(t_wden_r - t_win)
let write_wwlen_rise_ns = 1e9*(t_wwlen_r - t_win)
let write_wwlen_fall_ns = 1e9*(t_wwlen_f - t_win)
let write_wden_fall_ns = 1e9*(t_wden_f - t_win)
let write_wsen_fall_ns = 1e9*(t_wsen_f - t_win)
let write_pre_n_rise_ns = 1e9*(t_pre_w_r - t_win)
let write_pre_n_fall_ns = 1e9*(t_pre_w_f - t_win)
let read_pre_n_rise_ns = 1e9*(t_pre_r_r - t_read)
let read_rwlen_rise_ns = 1e9*(t_rwlen_r - t_read)
let read_rwlen_fall_ns = 1e9*(t_rwlen_f - t_read)
let read_se_rise_ns = 1e9*(t_se_r - t_read)
let read_se_fall_ns = 1e9*(t_se_f - t_read)
let read_pre_n_fall_ns = 1e9*(t_pre_r_f - t_read)
let address_bit0_rise_ns = 1e9*(t_a0_r - t_win)

* Phase table, in the order printed below
compose expected values 1280 2.5 0 5 15 15 20 0 15 5 5 10 10 15 15 20
compose measured values $&window_ns
+ $&write_wsen_rise_ns $&write_wden_rise_ns $&write_wwlen_rise_ns
+ $&write_wwlen_fall_ns $&write_wden_fall_ns $&write_wsen_fall_ns
+ $&write_pre_n_rise_ns $&write_pre_n_fall_ns
+ $&read_pre_n_rise_ns $&read_rwlen_rise_ns $&read_rwlen_fall_ns
+ $&read_se_rise_ns $&read_se_fall_ns $&read_pre_n_fall_ns
+ $&address_bit0_rise_ns
let off_table = abs(measured - expected) gt 0.1
let phase_errors = length(off_table) * mean(off_table)

print window_ns
print write_wsen_rise_ns
print write_wden_rise_ns
print write_wwlen_rise_ns
print write_wwlen_fall_ns
print write_wden_fall_ns
print write_wsen_fall_ns
print write_pre_n_rise_ns
print write_pre_n_fall_ns
print read_pre_n_rise_ns
print read_rwlen_rise_ns
print read_rwlen_fall_ns
print read_se_rise_ns
print read_se_fall_ns
print read_pre_n_fall_ns
print address_bit0_rise_ns
print phase_errors
.endc

.end
