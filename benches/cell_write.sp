cell_write 1->0 write margin of nosdl_cell
* ============================================================================
* cell_write.sp    write margin and write-1 check of the cell
* ============================================================================

.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Test conditions
* ----------------------------------------------------------------------------
* level   WWL high level under test
* data    DL level driven in P1 and P2 (VDD writes 0)
* start_a initial level of node A
.param level   = {vdd}
.param data    = {vdd}
.param start_a = {vdd}
.param start_b = {vdd - start_a}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VBNCH bench 0 {vdd}
VWWL  wwlsupply 0 {level}

* ----------------------------------------------------------------------------
* Phase stimuli, 5 ns phases
* ----------------------------------------------------------------------------
* P0 0-5 ns, P1 WSB low, P2 WWL high, P3 WSB still low, tail back at 20 ns
VINDL  indl  0 pwl(0 {vdd} 5n {vdd} 5.1n {data} 15n {data} 15.1n {vdd})
VINWSB inwsb 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})
VINWWL inwwl 0 pwl(0 0 10n 0 10.1n {level} 15n {level} 15.1n 0)

* ----------------------------------------------------------------------------
* Drivers and line loads
* ----------------------------------------------------------------------------
* The WWL buffer runs from the level under test, as a row driver would.
XDL  dl  indl  bench     0 sg13g2_buf_4
XWSB wsb inwsb bench     0 sg13g2_buf_1
XWWL wwl inwwl wwlsupply 0 sg13g2_buf_1
XRWL rwl 0     bench     0 sg13g2_buf_1

* DL of 16 cells and 40 um of Metal2 at 0.2 fF/um
CDL  dl  0 30f
* RWL, WSB and WWL over 16 cells, gates and 40 um of Metal1 each
CRWL rwl 0 15f
CWSB wsb 0 60f
CWWL wwl 0 15f

X1 dl rwl wwl wsb vdda 0 nosdl_cell

.ic v(x1.a)={start_a} v(x1.b)={start_b}

.control
save v(x1.a)
let stop = 25n
let half = vsupply / 2

* Loop state lives in the const plot. Each transient's plot is destroyed
* after its end state is copied out, so a transient that stops early leaves
* no stale vector behind, and the run ends with an error instead.

* ----------------------------------------------------------------------------
* 0->1 write at nominal WWL
* ----------------------------------------------------------------------------
alterparam start_a = 0
alterparam data = 0
alterparam level = $&vsupply
reset
tran 20p $&stop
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
if $final_a > half
  let write1_failures = 0
else
  let write1_failures = 1
end
echo "write1_failures = $&write1_failures"

* ----------------------------------------------------------------------------
* 1->0 write, bisection on the WWL level
* ----------------------------------------------------------------------------
* The first step tries the top of the range. A cell that fails there keeps
* high at the top and prints a negative margin.
alterparam start_a = $&vsupply
alterparam data = $&vsupply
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
  tran 20p $&stop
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
  if $final_a < half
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
echo "write_margin_mv = $&margin_mv"
echo "write_level_v = $&high"
.endc

.end
