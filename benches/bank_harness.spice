* ============================================================================
* bank_harness.spice    controller, bridges and kit gates around the bank
* ============================================================================
* The deck that includes this file gives the model ctrl_image, the d_cosim
* image of its access stream.

.include cells/nosdl_column64.spice
.include cells/nosdl_decoder64.spice
.include cells/nosdl_replica.spice
.include cells/nosdl_bank.spice
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VVDD   vdd    0 {vdd}
VVDDA  vdda   0 {vdd}
VBENCH vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* The clock is a digital oscillator that drives the controller image
* directly, so its edges add no analog time points. A pulse source through
* a kit buffer and a bridge, as the macro's harness has, took 13 time
* points at each edge, eight edges an access, about 45% of a whole-bank
* run's points (design failure notes, section 9.9). No gate of the bank
* lies between the oscillator and the controller, which runs as RTL here.
* The oscillator's edges come 0.1 ns after each 2.5 ns.

VCLKCTL clk_ctl 0 0
ACLK    clk_ctl clk_d clock_osc
.model clock_osc d_osc cntl_array=[-1 1] freq_array=[200e6 200e6]
+ duty_cycle=0.5 init_phase=180 rise_delay=100p fall_delay=100p

* Reset is released after one clock edge, so the first access starts at
* 10 ns and the whole bank's runs are no longer than they need be. It
* crosses a single threshold, because a band would pass its edge through
* an unknown state.

VRST   rst_src 0 pwl(0 0 6n 0 6.1n {vdd})
XRST   rst_pin rst_src vbench 0 sg13g2_buf_1
AEDGE  [rst_pin] [rst_d] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Controller and stream player in d_cosim
* ----------------------------------------------------------------------------

* DOUT stays out of the controller image. A d_cosim input that switches
* between clock edges stalled ngspice's time step, so the deck writes DOUT
* and a post script checks it. The image's SE is the bank's sense window.
ACTRL [rst_d clk_d]
+     [done_d window_d
+      din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+      din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+      wden_d wwlen_d wsen_d sew_d rwlen_d pre_n_d a5_d a4_d a3_d a2_d a1_d a0_d] ctrl_image

ABACK [window_d pre_n_d rwlen_d sew_d wsen_d wwlen_d wden_d
+      a5_d a4_d a3_d a2_d a1_d a0_d
+      din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+      din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+     [window_a pre_n_a rwlen_a sew_a wsen_a wwlen_a wden_a
+      a5_a a4_a a3_a a2_a a1_a a0_a
+      din15_a din14_a din13_a din12_a din11_a din10_a din9_a din8_a
+      din7_a din6_a din5_a din4_a din3_a din2_a din1_a din0_a] back_bridge
.model back_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Kit gates between the bridges and the bank
* ----------------------------------------------------------------------------

XWINDOW window window_a vbench 0 sg13g2_buf_1
XPRE_N  pre_n  pre_n_a  vbench 0 sg13g2_buf_1
XRWLEN  rwlen  rwlen_a  vbench 0 sg13g2_buf_1
XSEW    sew    sew_a    vbench 0 sg13g2_buf_1
XWSEN   wsen   wsen_a   vbench 0 sg13g2_buf_1
XWWLEN  wwlen  wwlen_a  vbench 0 sg13g2_buf_1
XWDEN   wden   wden_a   vbench 0 sg13g2_buf_1
XA0     a0     a0_a     vbench 0 sg13g2_buf_1
XA1     a1     a1_a     vbench 0 sg13g2_buf_1
XA2     a2     a2_a     vbench 0 sg13g2_buf_1
XA3     a3     a3_a     vbench 0 sg13g2_buf_1
XA4     a4     a4_a     vbench 0 sg13g2_buf_1
XA5     a5     a5_a     vbench 0 sg13g2_buf_1
XDIN0   din0   din0_a   vbench 0 sg13g2_buf_1
XDIN1   din1   din1_a   vbench 0 sg13g2_buf_1
XDIN2   din2   din2_a   vbench 0 sg13g2_buf_1
XDIN3   din3   din3_a   vbench 0 sg13g2_buf_1
XDIN4   din4   din4_a   vbench 0 sg13g2_buf_1
XDIN5   din5   din5_a   vbench 0 sg13g2_buf_1
XDIN6   din6   din6_a   vbench 0 sg13g2_buf_1
XDIN7   din7   din7_a   vbench 0 sg13g2_buf_1
XDIN8   din8   din8_a   vbench 0 sg13g2_buf_1
XDIN9   din9   din9_a   vbench 0 sg13g2_buf_1
XDIN10  din10  din10_a  vbench 0 sg13g2_buf_1
XDIN11  din11  din11_a  vbench 0 sg13g2_buf_1
XDIN12  din12  din12_a  vbench 0 sg13g2_buf_1
XDIN13  din13  din13_a  vbench 0 sg13g2_buf_1
XDIN14  din14  din14_a  vbench 0 sg13g2_buf_1
XDIN15  din15  din15_a  vbench 0 sg13g2_buf_1

* DOUT loads
XQ0     q0     dout0    vbench 0 sg13g2_buf_1
XQ1     q1     dout1    vbench 0 sg13g2_buf_1
XQ2     q2     dout2    vbench 0 sg13g2_buf_1
XQ3     q3     dout3    vbench 0 sg13g2_buf_1
XQ4     q4     dout4    vbench 0 sg13g2_buf_1
XQ5     q5     dout5    vbench 0 sg13g2_buf_1
XQ6     q6     dout6    vbench 0 sg13g2_buf_1
XQ7     q7     dout7    vbench 0 sg13g2_buf_1
XQ8     q8     dout8    vbench 0 sg13g2_buf_1
XQ9     q9     dout9    vbench 0 sg13g2_buf_1
XQ10    q10    dout10   vbench 0 sg13g2_buf_1
XQ11    q11    dout11   vbench 0 sg13g2_buf_1
XQ12    q12    dout12   vbench 0 sg13g2_buf_1
XQ13    q13    dout13   vbench 0 sg13g2_buf_1
XQ14    q14    dout14   vbench 0 sg13g2_buf_1
XQ15    q15    dout15   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------

XBANK a0 a1 a2 a3 a4 a5 pre_n rwlen sew wsen wwlen wden
+      din0 din1 din2 din3 din4 din5 din6 din7
+      din8 din9 din10 din11 din12 din13 din14 din15
+      dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+      dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+      vdd vdda 0 nosdl_bank

