replica_rwl: scaled replica RWL path against a full-size copy
* ============================================================================
* replica_rwl.sp    replica RWL path against a full-size copy
* ============================================================================

* Both paths hang on one RWLEN trunk. The full-size copy is a group gate
* and a row driver with the loads of group 7, and each RWL carries a replica
* cell. The replica path has a supply of its own, so that its charge can be
* counted.

vdd     vdd    0 {vdd}
vrep    vrep   0 {vdd}
vbench  vb     0 {vdd}
vrdl    rdl    0 {vdd}

* ----------------------------------------------------------------------------
* RWLEN
* ----------------------------------------------------------------------------
vrwlen  rwlen_in 0 pwl(0 0  1n 0  1.1n {vdd}  6n {vdd}  6.1n 0)
xbrwlen rwlen_pin rwlen_in vb 0 sg13g2_buf_1
xcrwlen rwlen_pin rwlen_t vdd 0 nosdl_ctrlbuf_group

* Trunk wire, 20 um at 0.17 fF/um, and the inputs of the seven other group
* gates, 0.45 um each at 1.7 fF/um
ctrunk  rwlen_t 0 8.8f

* ----------------------------------------------------------------------------
* Full-size copy of the group-7 path
* ----------------------------------------------------------------------------
* Segment of 301.6 um at 0.17 fF/um and the RWLEN_G inputs of the seven
* other row drivers, 0.51 fF each. RWL carries 16 bank columns at 1.33 fF
* each, less the replica cell's N5 gate.
xgroup  vdd rwlen_t 0 0 rwlen_g wwlen_g wsen_g vdd 0 nosdl_group
xrow    vdd rwlen_g 0 0 rwl wwl wsb vdd 0 nosdl_rowdrv64
cseg    rwlen_g 0 54.84f
crwl    rwl     0 21.06f
xcell   rdl rwl vdd 0 nosdl_replica_cell

* ----------------------------------------------------------------------------
* Replica path
* ----------------------------------------------------------------------------
xrrwl   rwlen_t vrep rrwl vrep 0 nosdl_replica_rwl
xrcell  rdl rrwl vdd 0 nosdl_replica_cell

* ----------------------------------------------------------------------------
* Delays from the trunk and the replica path's charge
* ----------------------------------------------------------------------------
.save v(rwlen_t) v(rwl) v(rrwl) vrep#branch

.control
let half = 0.5 * @vdd[dc]
tran 2p 10n
let t_trunk = -1
let t_full = -1
let t_replica = -1
meas tran t_trunk when v(rwlen_t)=half rise=1
meas tran t_full when v(rwl)=half rise=1
meas tran t_replica when v(rrwl)=half rise=1
meas tran q_replica integ vrep#branch from=0.5n to=10n
if vecmin(t_trunk) * vecmin(t_full) * vecmin(t_replica) gt 0
  let full_ps = (t_full - t_trunk) * 1e12
  let lag_ps = (t_replica - t_full) * 1e12
  let path_ff = -q_replica / @vdd[dc] * 1e15
  echo "replica_rwl_full_ps = $&full_ps"
  echo "replica_rwl_lag_ps = $&lag_ps"
  echo "replica_rwl_path_ff = $&path_ff"
end
.endc
.end
