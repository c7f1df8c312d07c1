* ============================================================================
* nosdl_replica.spice    replica column that times the bank's SE
* ============================================================================

.subckt nosdl_replica RWLEN PRE_N SEW HI SE VDD VDDA VSS

* ----------------------------------------------------------------------------
* Replica RWL path
* ----------------------------------------------------------------------------
* A scaled copy of the path of the row that reads last, in group 7. DONE_N
* takes the place of the row's select, so the replica RWL falls as soon as
* DONE is set, while the data rows keep their RWL up until RWLEN falls.
XRWL   RWLEN DONE_N RWL VDD VSS nosdl_replica_rwl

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
* carries a DL's junctions and leakage. RDL is about 4 fF heavier than a DL
* for the detector's gates, so a minimum precharge is added to restore it
* within P3 at slow.
XPRE   RDL PRE_N VDDA nosdl_precharge64
XPRE2  RDL PRE_N VDDA nosdl_precharge
XWDRV  RDL VSS VDD VDD VSS nosdl_wdrv

* RDL load as on a DL of the extracted bank column: 46.4 fF of wire (0.63 fF
* a cell and the rest in the periphery), and 1.7 fF by which the drawn
* cells' diffusions on the line exceed the schematic's
CRDL   RDL     VSS 48.1f

* ----------------------------------------------------------------------------
* Detector, DONE latch and SE driver
* ----------------------------------------------------------------------------
* The detector's gates put about 4 fF more on RDL than the deciding gate
* puts on a DL, which is part of the replica's delay.
XSENSE RDL HI PRE_N SEW SE DONE_N VDD VSS nosdl_replica_sense

* This column's share of the HI and PRE_N wire, as in the extracted bank
* column
CHI    HI      VSS 3.4f
CPRE   PRE_N   VSS 1.6f
.ends nosdl_replica
