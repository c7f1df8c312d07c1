* nosdl bank with its controller, checkerboard in four groups and read energy
* ============================================================================
* bank_pattern.sp    whole bank writes and reads four rows
* ============================================================================

.include benches/bank_harness.spice
.include benches/bank_latches.spice

* XSPICE cuts the truncation tolerance to 1 wherever a d_cosim instance is
* present. The analog default of 7 is restored here, and the relative
* tolerance is 5e-4, as in every whole-macro and whole-bank bench.
.option xtrtol=7 reltol=5e-4

* ngspice runs the deck in build/signoff/NAME/spec/BENCH/RUN and lowercases
* the path, so the image is reached from there by a relative path.
.model ctrl_image d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/rtl/nosdl_bank_pattern.vvp"]

* ----------------------------------------------------------------------------
* Run, energy and the WSB of every row
* ----------------------------------------------------------------------------

* Accesses 0 to 15 write and read rows 0, 21, 42 and 63, accesses 16 and 17
* write 0000 to row 21 and FFFF to row 42, and accesses 19 and 21 are the
* second reads of those words. Rows 0, 21, 42 and 63 are written in
* accesses 0 and 8, 1, 9 and 16, 2, 10 and 17, and 3 and 11.
.control
save v(window) vvdd#branch vvdda#branch
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let row = 0
while row < 64
  set name = "$&row"
  save v(xbank.wsb$name)
  let row = row + 1
end

* The window opens 1.1 ns after the clock edge at 15 ns, where the first
* of the 22 accesses leaves P0, and closes 440 ns later, at about 456.1 ns.
* The WSB check runs 2 ns past its fall, and the run stops about 4 ns after
* that.
tran 0.5n 462n

rusage totiter traniter tranpoints accept rejected trantime lutime

let half = 0.5 * vsupply
meas tran t_start when v(window)=half rise=1
meas tran t_end   when v(window)=half fall=1 td=$&t_start

* The energy window opens after the first four writes, whose energy rests
* on the state in which the operating point left the cells.
let energy_from = t_start + 80n
meas tran q_vdd  integ vvdd#branch  from=energy_from to=t_end
meas tran q_vdda integ vvdda#branch from=energy_from to=t_end
let bank_pattern_energy_pj = -1e12 * vsupply * (q_vdd + q_vdda)

let zero_from = t_start + 380n
let zero_to   = t_start + 400n
let one_from  = t_start + 420n
let one_to    = t_start + 440n
meas tran q_zero_vdd  integ vvdd#branch  from=zero_from to=zero_to
meas tran q_zero_vdda integ vvdda#branch from=zero_from to=zero_to
meas tran q_one_vdd   integ vvdd#branch  from=one_from  to=one_to
meas tran q_one_vdda  integ vvdda#branch from=one_from  to=one_to
let bank_read_energy_0_pj = -1e12 * vsupply * (q_zero_vdd + q_zero_vdda)
let bank_read_energy_1_pj = -1e12 * vsupply * (q_one_vdd + q_one_vdda)
let bank_read_energy_ratio_pct = 100 * bank_read_energy_0_pj / bank_read_energy_1_pj
print bank_pattern_energy_pj bank_read_energy_0_pj bank_read_energy_1_pj
print bank_read_energy_ratio_pct

* A row's own write is taken from just before WSEN rises in the middle of its
* P0 to 2 ns after its P3, and 99 stands for no write. Everywhere else WSB
* must stay at the supply, through every address change.
compose own_first  values 0 1 2 3
compose own_second values 8 9 10 11
compose own_third  values 99 16 17 99
compose own_rows   values 0 21 42 63
let run_end = t_end + 2n
let dip_worst = 0
let row = 0
while row < 64
  set name = "$&row"
  let cuts = vector(6)
  let cuts[0] = 99
  let cuts[1] = 99
  let cuts[2] = 99
  let index = 0
  while index < 4
    if own_rows[index] = row
      let cuts[0] = own_first[index]
      let cuts[1] = own_second[index]
      let cuts[2] = own_third[index]
    end
    let index = index + 1
  end
  let from = t_start
  let piece = 0
  while piece < 4
    let to = run_end
    if piece < 3
      let to = t_start + 20n * cuts[piece] + 2.4n
    end
    if to > run_end
      let to = run_end
    end
    if to > from + 0.1n
      meas tran wsb_min min v(xbank.wsb$name) from=$&from to=$&to
      if vsupply - wsb_min > dip_worst
        let dip_worst = vsupply - wsb_min
      end
    end
    if piece < 3
      let from = t_start + 20n * cuts[piece] + 22n
    end
    let piece = piece + 1
  end
  let row = row + 1
end
let bank_wsb_dip_mv = 1000 * dip_worst
print bank_wsb_dip_mv

* DOUT for the post script
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(window) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
