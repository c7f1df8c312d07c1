* ============================================================================
* nosdl_replica.spice    replica column that times the bank's SE
* ============================================================================

.subckt nosdl_replica RWLEN PRE_N SEW HI SE VDD VDDA VSS

* ----------------------------------------------------------------------------
* Replica RWL path
* ----------------------------------------------------------------------------
* A copy of the path of the row that reads last, in group 7, with its group
* and row selects tied on. The write enables of both copies are tied off.
XGROUP VDD RWLEN VSS VSS RWLEN_G WWLEN_G WSEN_G VDD VSS nosdl_group
XROW   VDD RWLEN_G VSS VSS RWL WWL WSB VDD VSS nosdl_rowdrv64

* Loads of the copies, estimated
* Segment of group 7, 20 um in the control block and 281.6 um along the rows
* at 0.2 fF/um, and the RWLEN_G gates of its seven other row drivers, 0.3 um
* each at 1.7 fF/um.
CSEG   RWLEN_G VSS 60.32f
CSEGG  RWLEN_G VSS 3.57f
* One row's RWL across 16 columns, 1.05 fF of wire and an N5 gate of about
* 0.15 fF a column (extracted macro column at typical), less the replica
* cell's own gate
CRWL   RWL     VSS 19.0f

* ----------------------------------------------------------------------------
* Replica line RDL
* ----------------------------------------------------------------------------
* One cell reads 1 on every read, and the other 63 hold 0, as on the data
* line that is slowest to read a 1.
XCELL  RDL RWL VDDA VSS nosdl_replica_cell
XI1   RDL VDDA VSS nosdl_replica_idle
XI2   RDL VDDA VSS nosdl_replica_idle
XI3   RDL VDDA VSS nosdl_replica_idle
XI4   RDL VDDA VSS nosdl_replica_idle
XI5   RDL VDDA VSS nosdl_replica_idle
XI6   RDL VDDA VSS nosdl_replica_idle
XI7   RDL VDDA VSS nosdl_replica_idle
XI8   RDL VDDA VSS nosdl_replica_idle
XI9   RDL VDDA VSS nosdl_replica_idle
XI10  RDL VDDA VSS nosdl_replica_idle
XI11  RDL VDDA VSS nosdl_replica_idle
XI12  RDL VDDA VSS nosdl_replica_idle
XI13  RDL VDDA VSS nosdl_replica_idle
XI14  RDL VDDA VSS nosdl_replica_idle
XI15  RDL VDDA VSS nosdl_replica_idle
XI16  RDL VDDA VSS nosdl_replica_idle
XI17  RDL VDDA VSS nosdl_replica_idle
XI18  RDL VDDA VSS nosdl_replica_idle
XI19  RDL VDDA VSS nosdl_replica_idle
XI20  RDL VDDA VSS nosdl_replica_idle
XI21  RDL VDDA VSS nosdl_replica_idle
XI22  RDL VDDA VSS nosdl_replica_idle
XI23  RDL VDDA VSS nosdl_replica_idle
XI24  RDL VDDA VSS nosdl_replica_idle
XI25  RDL VDDA VSS nosdl_replica_idle
XI26  RDL VDDA VSS nosdl_replica_idle
XI27  RDL VDDA VSS nosdl_replica_idle
XI28  RDL VDDA VSS nosdl_replica_idle
XI29  RDL VDDA VSS nosdl_replica_idle
XI30  RDL VDDA VSS nosdl_replica_idle
XI31  RDL VDDA VSS nosdl_replica_idle
XI32  RDL VDDA VSS nosdl_replica_idle
XI33  RDL VDDA VSS nosdl_replica_idle
XI34  RDL VDDA VSS nosdl_replica_idle
XI35  RDL VDDA VSS nosdl_replica_idle
XI36  RDL VDDA VSS nosdl_replica_idle
XI37  RDL VDDA VSS nosdl_replica_idle
XI38  RDL VDDA VSS nosdl_replica_idle
XI39  RDL VDDA VSS nosdl_replica_idle
XI40  RDL VDDA VSS nosdl_replica_idle
XI41  RDL VDDA VSS nosdl_replica_idle
XI42  RDL VDDA VSS nosdl_replica_idle
XI43  RDL VDDA VSS nosdl_replica_idle
XI44  RDL VDDA VSS nosdl_replica_idle
XI45  RDL VDDA VSS nosdl_replica_idle
XI46  RDL VDDA VSS nosdl_replica_idle
XI47  RDL VDDA VSS nosdl_replica_idle
XI48  RDL VDDA VSS nosdl_replica_idle
XI49  RDL VDDA VSS nosdl_replica_idle
XI50  RDL VDDA VSS nosdl_replica_idle
XI51  RDL VDDA VSS nosdl_replica_idle
XI52  RDL VDDA VSS nosdl_replica_idle
XI53  RDL VDDA VSS nosdl_replica_idle
XI54  RDL VDDA VSS nosdl_replica_idle
XI55  RDL VDDA VSS nosdl_replica_idle
XI56  RDL VDDA VSS nosdl_replica_idle
XI57  RDL VDDA VSS nosdl_replica_idle
XI58  RDL VDDA VSS nosdl_replica_idle
XI59  RDL VDDA VSS nosdl_replica_idle
XI60  RDL VDDA VSS nosdl_replica_idle
XI61  RDL VDDA VSS nosdl_replica_idle
XI62  RDL VDDA VSS nosdl_replica_idle
XI63  RDL VDDA VSS nosdl_replica_idle

* Precharge and the write driver of a data line, held off, so that RDL
* carries a DL's junctions and leakage
XPRE   RDL PRE_N VDDA nosdl_precharge64
XWDRV  RDL VSS VDD VDD VSS nosdl_wdrv

* RDL wire as on a bank DL, from Magic's extraction of the drawn macro
* column: 0.66 fF a cell along the array (the DL wire along 16 cells and its
* coupling to their nodes) for 64 cells, and 5.6 fF in the periphery. The
* bank column is not drawn yet, so the macro column's figure stands in.
CRDL   RDL     VSS 48.0f

* ----------------------------------------------------------------------------
* Detector, DONE latch and SE driver
* ----------------------------------------------------------------------------
* The detector's gates put about 6 fF more on RDL than the deciding gate
* puts on a DL, which is part of the replica's delay.
XSENSE RDL HI PRE_N SEW SE VDD VSS nosdl_replica_sense

* This column's share of the HI and PRE_N lines, as in the extracted macro
* column
CHI    HI      VSS 3.4f
CPRE   PRE_N   VSS 1.7f
.ends nosdl_replica
