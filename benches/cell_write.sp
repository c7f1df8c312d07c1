cell_write write margins of nosdl_cell
* ============================================================================
* cell_write.sp    1->0 and 0->1 write margins of the cell
* ============================================================================

.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Test conditions
* ----------------------------------------------------------------------------
* level   WWL high level under test
* datab   DINB of the write driver (high writes 0, DL follows DINB)
* start_a initial level of node A
.param level   = {vdd}
.param datab   = {vdd}
.param start_a = {vdd}
.param start_b = {vdd - start_a}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VVDD  vdd       0 {vdd}
VVDDA vdda      0 {vdd}
VBNCH bench     0 {vdd}
VWWL  wwlsupply 0 {level}

* ----------------------------------------------------------------------------
* One write access in controller phases
* ----------------------------------------------------------------------------
* Idle precharge to 5 ns, then P0 5 ns, P1 10 ns, P2 15 ns, P3 20 ns. WSB is
* low from the middle of P0 to the end of P3, WWL is high over P1 and P2, and
* the cell is read at 29 ns, after the tail has returned. WDEN_N, the
* drivers' enable, is low over P0 to P2 as the line buffer makes it.
VINPRE  inpre  0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)
VINWDEN inwden 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})
VINDINB indinb 0 pwl(0 {vdd} 4n {vdd} 4.1n {datab})
VINWSB  inwsb  0 pwl(0 {vdd} 7.5n {vdd} 7.6n 0 25n 0 25.1n {vdd})
VINWWL  inwwl  0 pwl(0 0 10n 0 10.1n {level} 20n {level} 20.1n 0)

* ----------------------------------------------------------------------------
* Drivers and line loads
* ----------------------------------------------------------------------------
* The WWL buffer runs from the level under test, as a row driver would.
XPRE  pre_n inpre  bench     0 sg13g2_buf_4
XWDEN wden_n inwden bench    0 sg13g2_buf_2
XDINB dinb  indinb bench     0 sg13g2_buf_1
XWSB  wsb   inwsb  bench     0 sg13g2_buf_1
XWWL  wwl   inwwl  wwlsupply 0 sg13g2_buf_1
XRWL  rwl   0      bench     0 sg13g2_buf_1

* DL as in the column, driven by its own write driver and precharge
XDRV  dl dinb wden_n vdd 0 nosdl_wdrv
XPCH  dl pre_n vdda nosdl_precharge

* DL of 16 cells and 60 um of Metal2, RWL, WSB and WWL over 16 cells
CDL  dl  0 30f
CRWL rwl 0 15f
CWSB wsb 0 60f
CWWL wwl 0 15f

X1 dl rwl wwl wsb vdda 0 nosdl_cell

.ic v(x1.a)={start_a} v(x1.b)={start_b}

.control
save v(x1.a)
let stop = 30n
let half = vsupply / 2

* Loop state lives in the const plot. Each transient's plot is destroyed
* after its end state is copied out, so a transient that stops early leaves
* no stale vector behind, and the run ends with an error instead.

* ----------------------------------------------------------------------------
* Bisection on the WWL level, 1->0 write then 0->1 write
* ----------------------------------------------------------------------------
* The first step of each search tries the top of the range. A cell that
* cannot be written there prints a negative margin.
let mode = 0
while mode < 2
  if mode = 0
    alterparam start_a = $&vsupply
    alterparam datab = $&vsupply
  else
    alterparam start_a = 0
    alterparam datab = 0
  end
  let low = 0.2
  let high = 2.0
  let first = 1
  while first > 0 or high - low > 5m
    if first > 0
      let level = high
    else
      let level = (low + high) / 2
    end
    alterparam level = $&level
    reset
    tran 100p $&stop
    let last = length(time) - 1
    let reached = time[last]
    let final_a = v(x1.a)[last]
    set reached = "$&reached"
    set final_a = "$&final_a"
    setplot const
    destroy all
    if $reached < stop - 1p
      echo "cell_write: transient stopped at $reached s"
      quit 1
    end
    let written = 0
    if mode = 0 and $final_a < half
      let written = 1
    end
    if mode = 1 and $final_a > half
      let written = 1
    end
    if written > 0
      let high = level
    else
      if first > 0
        let low = high
      else
        let low = level
      end
    end
    let first = 0
  end
  let margin_mv = (vsupply - high) * 1000
  if mode = 0
    echo "write_margin_mv = $&margin_mv"
    echo "write_level_v = $&high"
  else
    echo "write1_margin_mv = $&margin_mv"
    echo "write1_level_v = $&high"
  end
  let mode = mode + 1
end
.endc

.end
