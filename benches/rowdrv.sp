* nosdl decoder and control lines, settling, wordline edges and energy
* ============================================================================
* rowdrv.sp    decoder and control lines run by the controller
* ============================================================================

* Every enable, address bit and data bit comes from the controller, so the
* address, WSEN and the other enables move on the controller's own clock
* edges. Accesses 0 to 8 write rows 0 1 3 7 8 12 4 15 and row 0 again,
* accesses 9 to 16 read the same rows from row 1, and access 17 writes row
* 15 right after the read of row 0. Each energy window holds 8 accesses in
* which every address bit toggles 4 times.

.csparam vsupply = {vdd}

* XSPICE cuts the truncation tolerance to 1 wherever a d_cosim instance is
* present, so the analog default of 7 is restored here.
.option xtrtol=7

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VBENCH vbench 0 {vdd}
VDEC   vdec   0 {vdd}
VEN    ven    0 {vdd}
VPRE   vpre   0 {vdd}
VSE    vse    0 {vdd}
VDATA  vdata  0 {vdd}

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

VCLK   clk_src 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
VRST   rst_src 0 pwl(0 0 11n 0 11.1n {vdd})
XCLK   clk_pin clk_src vbench 0 sg13g2_buf_1
XRST   rst_pin rst_src vbench 0 sg13g2_buf_1

* Clock and reset cross at one threshold, because a band would pass each
* edge through an unknown state that Icarus counts as a second posedge.
AEDGE [clk_pin rst_pin] [clk_d rst_d] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Controller and access list in d_cosim
* ----------------------------------------------------------------------------

ACTRL [rst_d clk_d]
+     [done_d window_d
+      din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+      din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+      wden_d wwlen_d wsen_d se_d rwlen_d pre_n_d a3_d a2_d a1_d a0_d] ctrl_image

* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_rows.vvp"]

ABACK [window_d pre_n_d rwlen_d se_d wsen_d wwlen_d wden_d a3_d a2_d a1_d a0_d
+      din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+      din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+     [window_a pre_n_a rwlen_a se_a wsen_a wwlen_a wden_a a3_a a2_a a1_a a0_a
+      din15_a din14_a din13_a din12_a din11_a din10_a din9_a din8_a
+      din7_a din6_a din5_a din4_a din3_a din2_a din1_a din0_a] back_bridge
.model back_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Kit gates between the bridges and the blocks
* ----------------------------------------------------------------------------

XBA0     a0_pin     a0_a      vbench 0 sg13g2_buf_1
XBA1     a1_pin     a1_a      vbench 0 sg13g2_buf_1
XBA2     a2_pin     a2_a      vbench 0 sg13g2_buf_1
XBA3     a3_pin     a3_a      vbench 0 sg13g2_buf_1
XBRWLEN  rwlen_pin  rwlen_a   vbench 0 sg13g2_buf_1
XBSE     se_pin     se_a      vbench 0 sg13g2_buf_1
XBPRE    pre_pin    pre_n_a   vbench 0 sg13g2_buf_1
XBWSEN   wsen_pin   wsen_a    vbench 0 sg13g2_buf_1
XBWWLEN  wwlen_pin  wwlen_a   vbench 0 sg13g2_buf_1
XBWDEN   wden_pin   wden_a    vbench 0 sg13g2_buf_1
XBDIN0   din0       din0_a    vbench 0 sg13g2_buf_1
XBDIN1   din1       din1_a    vbench 0 sg13g2_buf_1
XBDIN2   din2       din2_a    vbench 0 sg13g2_buf_1
XBDIN3   din3       din3_a    vbench 0 sg13g2_buf_1
XBDIN4   din4       din4_a    vbench 0 sg13g2_buf_1
XBDIN5   din5       din5_a    vbench 0 sg13g2_buf_1
XBDIN6   din6       din6_a    vbench 0 sg13g2_buf_1
XBDIN7   din7       din7_a    vbench 0 sg13g2_buf_1
XBDIN8   din8       din8_a    vbench 0 sg13g2_buf_1
XBDIN9   din9       din9_a    vbench 0 sg13g2_buf_1
XBDIN10  din10      din10_a   vbench 0 sg13g2_buf_1
XBDIN11  din11      din11_a   vbench 0 sg13g2_buf_1
XBDIN12  din12      din12_a   vbench 0 sg13g2_buf_1
XBDIN13  din13      din13_a   vbench 0 sg13g2_buf_1
XBDIN14  din14      din14_a   vbench 0 sg13g2_buf_1
XBDIN15  din15      din15_a   vbench 0 sg13g2_buf_1
XBWIN    window     window_a  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

XAB0 a0_pin at0 ac0 vdec 0 nosdl_addrbuf
XAB1 a1_pin at1 ac1 vdec 0 nosdl_addrbuf
XAB2 a2_pin at2 ac2 vdec 0 nosdl_addrbuf
XAB3 a3_pin at3 ac3 vdec 0 nosdl_addrbuf

XCRW rwlen_pin rwlen ven 0 nosdl_ctrlbuf
XCWS wsen_pin  wsen  ven 0 nosdl_ctrlbuf
XCWW wwlen_pin wwlen ven 0 nosdl_ctrlbuf

XROW0  ac0 ac1 ac2 ac3 rwlen wwlen wsen rwl0  wwl0  wsb0  vdec 0 nosdl_rowdrv
XROW1  at0 ac1 ac2 ac3 rwlen wwlen wsen rwl1  wwl1  wsb1  vdec 0 nosdl_rowdrv
XROW2  ac0 at1 ac2 ac3 rwlen wwlen wsen rwl2  wwl2  wsb2  vdec 0 nosdl_rowdrv
XROW3  at0 at1 ac2 ac3 rwlen wwlen wsen rwl3  wwl3  wsb3  vdec 0 nosdl_rowdrv
XROW4  ac0 ac1 at2 ac3 rwlen wwlen wsen rwl4  wwl4  wsb4  vdec 0 nosdl_rowdrv
XROW5  at0 ac1 at2 ac3 rwlen wwlen wsen rwl5  wwl5  wsb5  vdec 0 nosdl_rowdrv
XROW6  ac0 at1 at2 ac3 rwlen wwlen wsen rwl6  wwl6  wsb6  vdec 0 nosdl_rowdrv
XROW7  at0 at1 at2 ac3 rwlen wwlen wsen rwl7  wwl7  wsb7  vdec 0 nosdl_rowdrv
XROW8  ac0 ac1 ac2 at3 rwlen wwlen wsen rwl8  wwl8  wsb8  vdec 0 nosdl_rowdrv
XROW9  at0 ac1 ac2 at3 rwlen wwlen wsen rwl9  wwl9  wsb9  vdec 0 nosdl_rowdrv
XROW10 ac0 at1 ac2 at3 rwlen wwlen wsen rwl10 wwl10 wsb10 vdec 0 nosdl_rowdrv
XROW11 at0 at1 ac2 at3 rwlen wwlen wsen rwl11 wwl11 wsb11 vdec 0 nosdl_rowdrv
XROW12 ac0 ac1 at2 at3 rwlen wwlen wsen rwl12 wwl12 wsb12 vdec 0 nosdl_rowdrv
XROW13 at0 ac1 at2 at3 rwlen wwlen wsen rwl13 wwl13 wsb13 vdec 0 nosdl_rowdrv
XROW14 ac0 at1 at2 at3 rwlen wwlen wsen rwl14 wwl14 wsb14 vdec 0 nosdl_rowdrv
XROW15 at0 at1 at2 at3 rwlen wwlen wsen rwl15 wwl15 wsb15 vdec 0 nosdl_rowdrv

* Row loads of 16 drawn columns, cell gates and wire together, from the pin
* charge of the extracted column at typical: RWL 1.21 fF, WWL 1.43 fF and
* WSB 4.11 fF a column.
CRWL0  rwl0  0 19.4f
CWWL0  wwl0  0 22.9f
CWSB0  wsb0  0 65.7f
CRWL1  rwl1  0 19.4f
CWWL1  wwl1  0 22.9f
CWSB1  wsb1  0 65.7f
CRWL2  rwl2  0 19.4f
CWWL2  wwl2  0 22.9f
CWSB2  wsb2  0 65.7f
CRWL3  rwl3  0 19.4f
CWWL3  wwl3  0 22.9f
CWSB3  wsb3  0 65.7f
CRWL4  rwl4  0 19.4f
CWWL4  wwl4  0 22.9f
CWSB4  wsb4  0 65.7f
CRWL5  rwl5  0 19.4f
CWWL5  wwl5  0 22.9f
CWSB5  wsb5  0 65.7f
CRWL6  rwl6  0 19.4f
CWWL6  wwl6  0 22.9f
CWSB6  wsb6  0 65.7f
CRWL7  rwl7  0 19.4f
CWWL7  wwl7  0 22.9f
CWSB7  wsb7  0 65.7f
CRWL8  rwl8  0 19.4f
CWWL8  wwl8  0 22.9f
CWSB8  wsb8  0 65.7f
CRWL9  rwl9  0 19.4f
CWWL9  wwl9  0 22.9f
CWSB9  wsb9  0 65.7f
CRWL10 rwl10 0 19.4f
CWWL10 wwl10 0 22.9f
CWSB10 wsb10 0 65.7f
CRWL11 rwl11 0 19.4f
CWWL11 wwl11 0 22.9f
CWSB11 wsb11 0 65.7f
CRWL12 rwl12 0 19.4f
CWWL12 wwl12 0 22.9f
CWSB12 wsb12 0 65.7f
CRWL13 rwl13 0 19.4f
CWWL13 wwl13 0 22.9f
CWSB13 wsb13 0 65.7f
CRWL14 rwl14 0 19.4f
CWWL14 wwl14 0 22.9f
CWSB14 wsb14 0 65.7f
CRWL15 rwl15 0 19.4f
CWWL15 wwl15 0 22.9f
CWSB15 wsb15 0 65.7f

* ----------------------------------------------------------------------------
* Column control lines
* ----------------------------------------------------------------------------

* Gate loads of the column blocks at 1.7 fF per um of gate width. The wire
* of PRE_N and WDEN_N is drawn in the columns and left out here, as this
* bench judges the rows.
*   PRE_N   16 x (0.15 um DL precharge + 0.15 um HI precharge)
*   SE      16 sense amplifiers at about 3 fF each
*   WDEN_N  16 x three write driver enable gates of 0.15 um
*   DINB    one write driver input of 0.6 um
XCPRE pre_pin  pre_n vpre  0 nosdl_ctrlbuf_columns
XCSE  se_pin   se    vse   0 nosdl_ctrlbuf_strong
XCWD  wden_pin pre_pin wden_n vdata 0 nosdl_ctrlbuf_wden
CPRE   pre_n  0 8f
CSE    se     0 48f
CWDEN  wden_n 0 12f

XDIN0  din0  dinb0  vdata 0 nosdl_datainv
CDIN0  dinb0  0 1f
XDIN1  din1  dinb1  vdata 0 nosdl_datainv
CDIN1  dinb1  0 1f
XDIN2  din2  dinb2  vdata 0 nosdl_datainv
CDIN2  dinb2  0 1f
XDIN3  din3  dinb3  vdata 0 nosdl_datainv
CDIN3  dinb3  0 1f
XDIN4  din4  dinb4  vdata 0 nosdl_datainv
CDIN4  dinb4  0 1f
XDIN5  din5  dinb5  vdata 0 nosdl_datainv
CDIN5  dinb5  0 1f
XDIN6  din6  dinb6  vdata 0 nosdl_datainv
CDIN6  dinb6  0 1f
XDIN7  din7  dinb7  vdata 0 nosdl_datainv
CDIN7  dinb7  0 1f
XDIN8  din8  dinb8  vdata 0 nosdl_datainv
CDIN8  dinb8  0 1f
XDIN9  din9  dinb9  vdata 0 nosdl_datainv
CDIN9  dinb9  0 1f
XDIN10 din10 dinb10 vdata 0 nosdl_datainv
CDIN10 dinb10 0 1f
XDIN11 din11 dinb11 vdata 0 nosdl_datainv
CDIN11 dinb11 0 1f
XDIN12 din12 dinb12 vdata 0 nosdl_datainv
CDIN12 dinb12 0 1f
XDIN13 din13 dinb13 vdata 0 nosdl_datainv
CDIN13 dinb13 0 1f
XDIN14 din14 dinb14 vdata 0 nosdl_datainv
CDIN14 dinb14 0 1f
XDIN15 din15 dinb15 vdata 0 nosdl_datainv
CDIN15 dinb15 0 1f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(window) v(a0_pin) v(rwlen_pin) v(wsen_pin) v(wwlen_pin)
+ v(rwl0) v(wwl0) v(wsb0) v(wsb1) v(wsb2) v(wsb3) v(wsb4) v(wsb5) v(wsb6)
+ v(wsb7) v(wsb8) v(wsb9) v(wsb10) v(wsb11) v(wsb12) v(wsb13) v(wsb14) v(wsb15)
+ v(xrow0.sel) v(xrow1.sel) v(xrow2.sel) v(xrow3.sel) v(xrow4.sel)
+ v(xrow5.sel) v(xrow6.sel) v(xrow7.sel) v(xrow8.sel) v(xrow9.sel)
+ v(xrow10.sel) v(xrow11.sel) v(xrow12.sel) v(xrow13.sel) v(xrow14.sel)
+ v(xrow15.sel)
+ i(vdec) i(ven) i(vpre) i(vse) i(vdata)

tran 0.2n 365n
rusage totiter

let supply = vsupply
let half   = 0.5 * supply
let low    = 0.1 * supply
let high   = 0.9 * supply

* Access k starts at start + 20 ns k
meas tran start when v(window)=half rise=1
let write_from = start + 20n
let read_from  = start + 180n
let read_to    = start + 340n
let run_end    = start + 346n

* ----------------------------------------------------------------------------
* Decoder settling, reads
* ----------------------------------------------------------------------------
* Settling counts every row. A skew between AT and AC can pull other rows
* up for a moment, so the sum of the rows to be off is watched as well.
let off_at_0 = v(xrow1.sel) + v(xrow2.sel) + v(xrow3.sel) + v(xrow4.sel)
+ + v(xrow5.sel) + v(xrow6.sel) + v(xrow7.sel) + v(xrow8.sel) + v(xrow9.sel)
+ + v(xrow10.sel) + v(xrow11.sel) + v(xrow12.sel) + v(xrow13.sel)
+ + v(xrow14.sel) + v(xrow15.sel)
let off_at_8 = v(xrow0.sel) + v(xrow1.sel) + v(xrow2.sel) + v(xrow3.sel)
+ + v(xrow4.sel) + v(xrow5.sel) + v(xrow6.sel) + v(xrow7.sel) + v(xrow9.sel)
+ + v(xrow10.sel) + v(xrow11.sel) + v(xrow12.sel) + v(xrow13.sel)
+ + v(xrow14.sel) + v(xrow15.sel)

* address 15 to 0, access 16, and 7 to 8, access 12
let change_0 = start + 319n
let change_8 = start + 239n
meas tran t_a_15  when v(a0_pin)=half fall=1 td=$&change_0
meas tran t_on_0  when v(xrow0.sel)=high rise=1 td=$&change_0
meas tran t_off_0 when off_at_0=low fall=1 td=$&change_0
meas tran t_a_7   when v(a0_pin)=half fall=1 td=$&change_8
meas tran t_on_8  when v(xrow8.sel)=high rise=1 td=$&change_8
meas tran t_off_8 when off_at_8=low fall=1 td=$&change_8

let settle_0 = 1e9 * (t_on_0 - t_a_15 + abs(t_off_0 - t_on_0) + t_off_0 - t_on_0) / 2
let settle_8 = 1e9 * (t_on_8 - t_a_7 + abs(t_off_8 - t_on_8) + t_off_8 - t_on_8) / 2
let decoder_settle_ns = (settle_0 + settle_8 + abs(settle_0 - settle_8)) / 2

* ----------------------------------------------------------------------------
* Read wordline of access 16 and read energy
* ----------------------------------------------------------------------------
let read_p1 = start + 324n
meas tran t_rwlen when v(rwlen_pin)=half rise=1 td=$&read_p1
meas tran t_rwl   when v(rwl0)=half rise=1 td=$&read_p1
meas tran t_rwl_l when v(rwl0)=low  rise=1 td=$&read_p1
meas tran t_rwl_h when v(rwl0)=high rise=1 td=$&read_p1
let rwl_delay_ns = 1e9 * (t_rwl - t_rwlen)
let rwl_rise_ns  = 1e9 * (t_rwl_h - t_rwl_l)

meas tran q_dec_read integ i(vdec)  from=$&read_from to=$&read_to
meas tran q_en_read  integ i(ven)   from=$&read_from to=$&read_to
meas tran q_pre_read integ i(vpre)  from=$&read_from to=$&read_to
meas tran q_se_read  integ i(vse)   from=$&read_from to=$&read_to
let decoder_read_energy_pj = -1e12 * supply * q_dec_read / 8
let enable_read_energy_pj  = -1e12 * supply * q_en_read / 8
let pre_n_line_energy_pj   = -1e12 * supply * q_pre_read / 8
let se_line_energy_pj      = -1e12 * supply * q_se_read / 8

print decoder_settle_ns rwl_delay_ns rwl_rise_ns
print decoder_read_energy_pj enable_read_energy_pj
print pre_n_line_energy_pj se_line_energy_pj

* ----------------------------------------------------------------------------
* Write select and write wordline of access 8, write energy
* ----------------------------------------------------------------------------
let write_p0 = start + 160n
let write_p1 = start + 164n
meas tran t_wsen  when v(wsen_pin)=half  rise=1 td=$&write_p0
meas tran t_wsb   when v(wsb0)=half      fall=1 td=$&write_p0
meas tran t_wsb_h when v(wsb0)=high      fall=1 td=$&write_p0
meas tran t_wsb_l when v(wsb0)=low       fall=1 td=$&write_p0
meas tran t_wwlen when v(wwlen_pin)=half rise=1 td=$&write_p1
meas tran t_wwl   when v(wwl0)=half      rise=1 td=$&write_p1
meas tran t_wwl_l when v(wwl0)=low       rise=1 td=$&write_p1
meas tran t_wwl_h when v(wwl0)=high      rise=1 td=$&write_p1
meas tran t_wwl_f when v(wwl0)=half      fall=1 td=$&write_p1
meas tran t_wsb_r when v(wsb0)=half      rise=1 td=$&write_p1
let wsb_delay_ns = 1e9 * (t_wsb - t_wsen)
let wsb_fall_ns  = 1e9 * (t_wsb_l - t_wsb_h)
let wwl_delay_ns = 1e9 * (t_wwl - t_wwlen)
let wwl_rise_ns  = 1e9 * (t_wwl_h - t_wwl_l)
let wsb_lead_ns  = 1e9 * (t_wwl - t_wsb)
let wsb_lag_ns   = 1e9 * (t_wsb_r - t_wwl_f)

meas tran q_dec_write  integ i(vdec)  from=$&write_from to=$&read_from
meas tran q_en_write   integ i(ven)   from=$&write_from to=$&read_from
meas tran q_wden_write integ i(vdata) from=$&write_from to=$&read_from
let decoder_write_energy_pj = -1e12 * supply * q_dec_write / 8
let enable_write_energy_pj  = -1e12 * supply * q_en_write / 8
let wden_line_energy_pj     = -1e12 * supply * q_wden_write / 8

print wsb_delay_ns wsb_fall_ns wwl_delay_ns wwl_rise_ns wsb_lead_ns wsb_lag_ns
print decoder_write_energy_pj enable_write_energy_pj wden_line_energy_pj

* ----------------------------------------------------------------------------
* WSB of every row outside its own writes
* ----------------------------------------------------------------------------
* A row's own write is taken from just before WSEN rises in the middle of its
* P0 to 2 ns after its P3, and 99 stands for no write. Everywhere else WSB
* must stay at the supply, through the address changes of back-to-back
* writes and of the read of row 0 followed by the write of row 15.
compose first_write  values 0 1 99 2 6 99 99 3 4 99 99 99 5 99 99 7
compose second_write values 8 99 99 99 99 99 99 99 99 99 99 99 99 99 99 17
let dip_worst = 0
let row = 0
while row < 16
  set name = "$&row"
  let cut1_from = start + 20n * first_write[row] + 2.4n
  let cut1_to   = start + 20n * first_write[row] + 22n
  let cut2_from = start + 20n * second_write[row] + 2.4n
  let cut2_to   = start + 20n * second_write[row] + 22n
  let piece = 0
  while piece < 3
    let from = start
    let to = cut1_from
    if piece = 1
      let from = cut1_to
      let to = cut2_from
    end
    if piece = 2
      let from = cut2_to
      let to = run_end
    end
    if to > run_end
      let to = run_end
    end
    if to > from + 0.1n
      meas tran wsb_min min v(wsb$name) from=$&from to=$&to
      if supply - wsb_min > dip_worst
        let dip_worst = supply - wsb_min
      end
    end
    let piece = piece + 1
  end
  let row = row + 1
end

let wsb_dip_mv = 1000 * dip_worst
print wsb_dip_mv
.endc

.end
