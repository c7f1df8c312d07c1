cell_snm read static noise margin of nosdl_cell
* ============================================================================
* cell_snm.sp    read static noise margin of the cell
* ============================================================================

.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VBNCH bench 0 {vdd}

* ----------------------------------------------------------------------------
* Read bias: DL and RWL high, WWL low, tail on
* ----------------------------------------------------------------------------
XDL  dl  bench bench 0 sg13g2_buf_4
XRWL rwl bench bench 0 sg13g2_buf_1
XWSB wsb bench bench 0 sg13g2_buf_1
XWWL wwl 0     bench 0 sg13g2_buf_1

* DL of 16 cells and 40 um of Metal2 at 0.2 fF/um
CDL  dl  0 30f
* RWL, WSB and WWL over 16 cells, gates and 40 um of Metal1 each
CRWL rwl 0 15f
CWSB wsb 0 60f
CWWL wwl 0 15f

X1 dl rwl wwl wsb vdda 0 nosdl_cell

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* Each sweep source reaches its node through a resistor that is switched
* between 1 mohm and 1 Tohm, so both curves come from the same instance and
* the same mismatch draw.
VSWA swa 0 0
VSWB swb 0 0
RSWA swa x1.a 1e12
RSWB swb x1.b 1e-3

.control
save v(x1.a) v(x1.b)

* inverter A, B swept
dc vswb 0 $&vsupply 2m
wrdata snm_inverter_a.dat v(x1.a)

* read-loaded inverter B, A swept
alter rswa 1e-3
alter rswb 1e12
dc vswa 0 $&vsupply 2m
wrdata snm_inverter_b.dat v(x1.b)
.endc

.end
