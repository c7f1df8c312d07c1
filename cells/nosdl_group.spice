* ============================================================================
* nosdl_group.spice    enables of one group of eight rows
* ============================================================================

* Each enable is gated by the group's A[5:3] line, so an access switches
* one segment of each enable line. The segment runs from the control block
* to the group and along its eight row drivers; its wire is placed with the
* bank, because its length depends on the group.

.subckt nosdl_group G RWLEN WWLEN WSEN RWLEN_G WWLEN_G WSEN_G VDD VSS

* read wordline enable
XPR0  NR    G      VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPR1  NR    RWLEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light trunk
XNR1  NR    RWLEN  NR0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XNR0  NR0   G      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XPR   RWLEN_G NR   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ segment of up to 66 fF
XNR   RWLEN_G NR   VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u

* write wordline enable
XPW0  NW    G      VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPW1  NW    WWLEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light trunk
XNW1  NW    WWLEN  NW0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XNW0  NW0   G      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XPW   WWLEN_G NW   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ segment of up to 66 fF
XNW   WWLEN_G NW   VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u

* write select enable
XPS0  NS    G      VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum
XPS1  NS    WSEN   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u  $ minimum, light trunk
XNS1  NS    WSEN   NS0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XNS0  NS0   G      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u  $ two in series
XPS   WSEN_G NS    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u  $ segment of up to 66 fF
XNS   WSEN_G NS    VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u  $ old group off before the new line rises
.ends nosdl_group
