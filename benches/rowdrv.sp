* nosdl decoder and control lines, settling, wordline edges and energy
* ============================================================================
* rowdrv.sp    decoder and control line testbench
* ============================================================================


* The first run reads and the second writes. Access k fills 20k to 20k+20
* ns at row k mod 16, and the energy window holds accesses 1 to 16, so the
* address walks through every row and every carry once.
.param read=1 write=0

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
* Address and enables from kit buffers
* ----------------------------------------------------------------------------

VA0    a0_src    0 pulse(0 {vdd}        20n 100p 100p  19.9n  40n)
VA1    a1_src    0 pulse(0 {vdd}        40n 100p 100p  39.9n  80n)
VA2    a2_src    0 pulse(0 {vdd}        80n 100p 100p  79.9n 160n)
VA3    a3_src    0 pulse(0 {vdd}       160n 100p 100p 159.9n 320n)
VRWLEN rwlen_src 0 pulse(0 {vdd*read}    5n 100p 100p   4.9n  20n)
VSEN   se_src    0 pulse(0 {vdd*read}   10n 100p 100p   9.9n  20n)
VPRE_N pre_src   0 pulse(0 {vdd}         5n 100p 100p  14.9n  20n)
VWSEN  wsen_src  0 pulse(0 {vdd*write}   5n 100p 100p  14.9n  20n)
VWWLEN wwlen_src 0 pulse(0 {vdd*write}  10n 100p 100p   4.9n  20n)
VWDEN  wden_src  0 pulse(0 {vdd*write}   5n 100p 100p   9.9n  20n)
VDINE  dine_src  0 pulse(0 {vdd*write}  20n 100p 100p  19.9n  40n)
VDINO  dino_src  0 pulse({vdd*write} 0  20n 100p 100p  19.9n  40n)

XBA0   a0_pin    a0_src    vbench 0 sg13g2_buf_1
XBA1   a1_pin    a1_src    vbench 0 sg13g2_buf_1
XBA2   a2_pin    a2_src    vbench 0 sg13g2_buf_1
XBA3   a3_pin    a3_src    vbench 0 sg13g2_buf_1
XBRW   rwlen_pin rwlen_src vbench 0 sg13g2_buf_1
XBSE   se_pin    se_src    vbench 0 sg13g2_buf_1
XBPRE  pre_pin   pre_src   vbench 0 sg13g2_buf_1
XBWS   wsen_pin  wsen_src  vbench 0 sg13g2_buf_1
XBWW   wwlen_pin wwlen_src vbench 0 sg13g2_buf_1
XBWD   wden_pin  wden_src  vbench 0 sg13g2_buf_1
XBDE   din_even  dine_src  vbench 0 sg13g2_buf_1
XBDO   din_odd   dino_src  vbench 0 sg13g2_buf_1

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

* Cell gates of each row at 1.7 fF per um of gate width (gate charge of a
* sg13_lv device switched 0 to 1.2 V at tt). The row wire is in the driver.
*   RWL 16 x 0.2 um, WWL 16 x 0.8 um, WSB 16 x 1.0 um
CRWL0  rwl0  0 5.4f
CWWL0  wwl0  0 21.8f
CWSB0  wsb0  0 27.2f
CRWL1  rwl1  0 5.4f
CWWL1  wwl1  0 21.8f
CWSB1  wsb1  0 27.2f
CRWL2  rwl2  0 5.4f
CWWL2  wwl2  0 21.8f
CWSB2  wsb2  0 27.2f
CRWL3  rwl3  0 5.4f
CWWL3  wwl3  0 21.8f
CWSB3  wsb3  0 27.2f
CRWL4  rwl4  0 5.4f
CWWL4  wwl4  0 21.8f
CWSB4  wsb4  0 27.2f
CRWL5  rwl5  0 5.4f
CWWL5  wwl5  0 21.8f
CWSB5  wsb5  0 27.2f
CRWL6  rwl6  0 5.4f
CWWL6  wwl6  0 21.8f
CWSB6  wsb6  0 27.2f
CRWL7  rwl7  0 5.4f
CWWL7  wwl7  0 21.8f
CWSB7  wsb7  0 27.2f
CRWL8  rwl8  0 5.4f
CWWL8  wwl8  0 21.8f
CWSB8  wsb8  0 27.2f
CRWL9  rwl9  0 5.4f
CWWL9  wwl9  0 21.8f
CWSB9  wsb9  0 27.2f
CRWL10 rwl10 0 5.4f
CWWL10 wwl10 0 21.8f
CWSB10 wsb10 0 27.2f
CRWL11 rwl11 0 5.4f
CWWL11 wwl11 0 21.8f
CWSB11 wsb11 0 27.2f
CRWL12 rwl12 0 5.4f
CWWL12 wwl12 0 21.8f
CWSB12 wsb12 0 27.2f
CRWL13 rwl13 0 5.4f
CWWL13 wwl13 0 21.8f
CWSB13 wsb13 0 27.2f
CRWL14 rwl14 0 5.4f
CWWL14 wwl14 0 21.8f
CWSB14 wsb14 0 27.2f
CRWL15 rwl15 0 5.4f
CWWL15 wwl15 0 21.8f
CWSB15 wsb15 0 27.2f

* ----------------------------------------------------------------------------
* Column control lines
* ----------------------------------------------------------------------------

* Gate loads of the column blocks until their sizes are settled:
*   PRE_N  16 x (1.5 um DL precharge + 0.5 um HI precharge + 0.6 um enable)
*   SE     16 sense amplifiers at about 3 fF each
*   WDEN   16 write driver enables at about 1 fF each
*   DINB   one write driver input at about 1.5 fF
XCPRE pre_pin  pre_n vpre  0 nosdl_ctrlbuf_strong
XCSE  se_pin   se    vse   0 nosdl_ctrlbuf_strong
XCWD  wden_pin wden  vdata 0 nosdl_ctrlbuf
CPRE  pre_n 0 62f
CSE   se    0 48f
CWDEN wden  0 16f

XDIN0  din_even dinb0  vdata 0 nosdl_datainv
CDIN0  dinb0  0 1.5f
XDIN1  din_odd dinb1  vdata 0 nosdl_datainv
CDIN1  dinb1  0 1.5f
XDIN2  din_even dinb2  vdata 0 nosdl_datainv
CDIN2  dinb2  0 1.5f
XDIN3  din_odd dinb3  vdata 0 nosdl_datainv
CDIN3  dinb3  0 1.5f
XDIN4  din_even dinb4  vdata 0 nosdl_datainv
CDIN4  dinb4  0 1.5f
XDIN5  din_odd dinb5  vdata 0 nosdl_datainv
CDIN5  dinb5  0 1.5f
XDIN6  din_even dinb6  vdata 0 nosdl_datainv
CDIN6  dinb6  0 1.5f
XDIN7  din_odd dinb7  vdata 0 nosdl_datainv
CDIN7  dinb7  0 1.5f
XDIN8  din_even dinb8  vdata 0 nosdl_datainv
CDIN8  dinb8  0 1.5f
XDIN9  din_odd dinb9  vdata 0 nosdl_datainv
CDIN9  dinb9  0 1.5f
XDIN10 din_even dinb10 vdata 0 nosdl_datainv
CDIN10 dinb10 0 1.5f
XDIN11 din_odd dinb11 vdata 0 nosdl_datainv
CDIN11 dinb11 0 1.5f
XDIN12 din_even dinb12 vdata 0 nosdl_datainv
CDIN12 dinb12 0 1.5f
XDIN13 din_odd dinb13 vdata 0 nosdl_datainv
CDIN13 dinb13 0 1.5f
XDIN14 din_even dinb14 vdata 0 nosdl_datainv
CDIN14 dinb14 0 1.5f
XDIN15 din_odd dinb15 vdata 0 nosdl_datainv
CDIN15 dinb15 0 1.5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(vbench) v(a0_pin) v(rwlen_pin) v(wsen_pin) v(wwlen_pin)
+ v(rwl0) v(wwl0) v(wsb0)
+ v(xrow0.sel) v(xrow1.sel) v(xrow2.sel) v(xrow3.sel) v(xrow4.sel)
+ v(xrow5.sel) v(xrow6.sel) v(xrow7.sel) v(xrow8.sel) v(xrow9.sel)
+ v(xrow10.sel) v(xrow11.sel) v(xrow12.sel) v(xrow13.sel) v(xrow14.sel)
+ v(xrow15.sel)
+ i(vdec) i(ven) i(vpre) i(vse) i(vdata)

* read run
tran 0.2n 345n

let supply = v(vbench)[0]
let half   = 0.5 * supply
let low    = 0.1 * supply
let high   = 0.9 * supply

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

* address 15 to 0
meas tran t_a_15  when v(a0_pin)=half fall=1 td=319n
meas tran t_on_0  when v(xrow0.sel)=high rise=1 td=319n
meas tran t_off_0 when off_at_0=low fall=last
* address 7 to 8
meas tran t_a_7   when v(a0_pin)=half fall=1 td=159n
meas tran t_on_8  when v(xrow8.sel)=high rise=1 td=159n
meas tran t_off_8 when off_at_8=low fall=1 td=159n

let settle_0 = 1e9 * (t_on_0 - t_a_15 + abs(t_off_0 - t_on_0) + t_off_0 - t_on_0) / 2
let settle_8 = 1e9 * (t_on_8 - t_a_7 + abs(t_off_8 - t_on_8) + t_off_8 - t_on_8) / 2
let decoder_settle_ns = (settle_0 + settle_8 + abs(settle_0 - settle_8)) / 2

* read wordline of access 16
meas tran t_rwlen when v(rwlen_pin)=half rise=1 td=324n
meas tran t_rwl   when v(rwl0)=half rise=1 td=324n
meas tran t_rwl_l when v(rwl0)=low  rise=1 td=324n
meas tran t_rwl_h when v(rwl0)=high rise=1 td=324n
let rwl_delay_ns = 1e9 * (t_rwl - t_rwlen)
let rwl_rise_ns  = 1e9 * (t_rwl_h - t_rwl_l)

meas tran q_dec_read integ i(vdec)  from=20n to=340n
meas tran q_en_read  integ i(ven)   from=20n to=340n
meas tran q_pre_read integ i(vpre)  from=20n to=340n
meas tran q_se_read  integ i(vse)   from=20n to=340n
let decoder_read_energy_pj = -1e12 * supply * q_dec_read / 16
let enable_read_energy_pj  = -1e12 * supply * q_en_read / 16
let pre_n_line_energy_pj   = -1e12 * supply * q_pre_read / 16
let se_line_energy_pj      = -1e12 * supply * q_se_read / 16

print decoder_settle_ns rwl_delay_ns rwl_rise_ns
print decoder_read_energy_pj enable_read_energy_pj
print pre_n_line_energy_pj se_line_energy_pj

* write run
alterparam read=0
alterparam write=1
reset
tran 0.2n 345n

let supply = v(vbench)[0]
let half   = 0.5 * supply
let low    = 0.1 * supply
let high   = 0.9 * supply

meas tran t_wsen  when v(wsen_pin)=half  rise=1 td=324n
meas tran t_wsb   when v(wsb0)=half      fall=1 td=324n
meas tran t_wsb_h when v(wsb0)=high      fall=1 td=324n
meas tran t_wsb_l when v(wsb0)=low       fall=1 td=324n
meas tran t_wwlen when v(wwlen_pin)=half rise=1 td=329n
meas tran t_wwl   when v(wwl0)=half      rise=1 td=329n
meas tran t_wwl_l when v(wwl0)=low       rise=1 td=329n
meas tran t_wwl_h when v(wwl0)=high      rise=1 td=329n
meas tran t_wwl_f when v(wwl0)=half      fall=1 td=329n
meas tran t_wsb_r when v(wsb0)=half      rise=1 td=324n
let wsb_delay_ns = 1e9 * (t_wsb - t_wsen)
let wsb_fall_ns  = 1e9 * (t_wsb_l - t_wsb_h)
let wwl_delay_ns = 1e9 * (t_wwl - t_wwlen)
let wwl_rise_ns  = 1e9 * (t_wwl_h - t_wwl_l)
let wsb_lead_ns  = 1e9 * (t_wwl - t_wsb)
let wsb_lag_ns   = 1e9 * (t_wsb_r - t_wwl_f)

meas tran q_dec_write  integ i(vdec)  from=20n to=340n
meas tran q_en_write   integ i(ven)   from=20n to=340n
meas tran q_wden_write integ i(vdata) from=20n to=340n
let decoder_write_energy_pj = -1e12 * supply * q_dec_write / 16
let enable_write_energy_pj  = -1e12 * supply * q_en_write / 16
let wden_line_energy_pj     = -1e12 * supply * q_wden_write / 16

print wsb_delay_ns wsb_fall_ns wwl_delay_ns wwl_rise_ns wsb_lead_ns wsb_lag_ns
print decoder_write_energy_pj enable_write_energy_pj wden_line_energy_pj
.endc

.end
