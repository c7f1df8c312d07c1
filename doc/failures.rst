.. ===========================================================================
.. failures.rst    design failures met while building the macro
.. ===========================================================================

========================
nosdl design failures
========================

Each failure met on the way is kept here with its symptom, its cause and the
fix. The figures come from the schematic, simulated with ``signoff sim`` at
the corner named, without mismatch unless a sample count is given.

1 Cell
======

1.1 1->0 write with a 0.13 um inverter A
----------------------------------------

Symptom
   With every length at 0.13 um (N1 0.8 um wide, N4 0.8 um, P1 0.15/0.40),
   the write margin was 50 mV at slow and 93 mV at sf, against a limit of
   100 mV at mean minus 4 sigma.

Cause
   N4 lifts B only to about WWL less 0.45 V, and inverter A switches above
   that level. Widening N1 to 5 um and N4 to 3 um at 0.13 um reached only
   146 mV. A longer P1 made it worse, because its gate loads B.

Fix
   N1 was made long. sg13_lv has a strong reverse short-channel effect (at ss
   and -40 C the threshold is 0.55 V at 0.13 um, 0.49 V at 0.18 um and
   0.34 V at 0.7 um), so a 1.40/0.70 N1 lowers the switching point of
   inverter A without a wide gate.

1.2 Long and wide N4
--------------------

Symptom
   N4 at 2.0/1.0 with N1 at 1.5/0.6 gave a write margin of 348 mV at slow,
   but the read SNM fell to 24 mV at fast and 48 mV at fs, and a cell
   holding 1 leaked 25 nA into DL at fast.

Cause
   Inverter A's switching point drops too far at the hot corners, and a long
   N4 with its low threshold leaks.

Fix
   N4 went back to a narrow device.

1.3 Leakage against write margin
--------------------------------

Symptom
   N4 at 0.45/0.13 with N1 2.0/1.0 and P1 0.15/0.7 met the leakage target of
   1.5 nA a cell at fast (1.3 nA), but 8 samples gave a write margin of
   147 mV with a sigma of 11 mV at slow and a read SNM of 119 mV with a sigma
   of 4 mV at fs. Both land about 3 mV above their limits at four sigma.

Cause
   The write margin wants a low N4 threshold and the leakage a high one.

Fix
   N4 is 0.25/0.20 in the committed cell, which gains about 65 mV of write
   margin at two to three times the leakage (2.1 nA a cell at fast). The
   cell misses the plan's leakage target, and the array misses the stretch
   row on leakage (section 4).

1.4 0->1 write lost at sf and fast
----------------------------------

Symptom
   In the first whole CI run, macro_pattern read every word as 0000 at fast
   and at sf (256 bit errors), while typical and fs read without error.
   column_write at sf and fast printed write_state_errors = 1, with node A
   still low after the 0->1 write.

Cause
   The write of 1 needs N4 to pull B below the switching point of inverter
   A, which the long N1 puts low. P2 was 0.15/0.13, and with the fast PMOS
   of these corners N4 (0.25/0.20) could not pull B that far. The cell's own
   0->1 check in cell_write passed at these corners because its DL came from
   a kit buffer, far stronger than the write driver's two-high NMOS stack
   (section 1.5).

Fix
   P2 is 0.15/0.30. column_write then printed write_state_errors = 0 at sf
   and fast, and cell_write gave 156 mV at slow and 198 mV at sf, against
   152 and 202 mV before, all without mismatch.

1.5 Cell bench stronger than the column
---------------------------------------

Symptom
   cell_write passed the 0->1 write at fast and sf while the macro lost it
   at both corners.

Cause
   The bench drove DL from a kit buffer with no DL load, so the write of 1
   saw a far lower source resistance than the write driver gives.

Fix
   cell_write drives DL through nosdl_wdrv with the column's DL load, under
   the write sequence of the macro, and bisects the WWL level for the write
   of 1 as well as for the write of 0. The 0->1 margin has its own mean,
   sigma and four-sigma rows.

1.6 1->0 write margin short of four sigma
-----------------------------------------

Symptom
   The stage-1 CI run gave a 1->0 write margin of 152.9 mV mean at slow and
   a largest sigma of 19.3 mV (fast), 75.8 mV at mean less 4 sigma against
   100 mV. The sizings of N4 and N1 in sections 1.2 and 1.3 did not close it
   without breaking the leakage or the read margin.

Cause
   N4 raises B in weak inversion near the end of the write, so the time that
   WWL is high sets how far B gets. Asserting RWL with WWL added only 4 mV.

Fix
   WWL is high over two phases (P1 and P2) and write select spans P0 to P3.
   With the write driven through nosdl_wdrv, 30 samples at slow gave
   194.5 mV mean and 14.9 mV sigma (signoff sim, schematic).

1.7 Leakage traded against the 1->0 write margin
------------------------------------------------

Symptom
   With the two-phase WWL the 1->0 write margin at slow had about 30 mV above
   its four-sigma goal, while the array leaked 5.6 uA at fast against the
   0.5 uA stretch row.

Cause
   A cell holding 1 leaks mostly through the off N1 (1.40/0.70), whose long
   low-threshold channel sets the low switching point of inverter A.

Attempts
   Each attempt was run with ``signoff sim`` on the schematic, array_leakage
   at fast and cell_write at slow and sf without mismatch. The figures are
   given in the following table, with the committed sizing first.

   ============  ============  ==========  ==============  ==============
   N1 (um)       P1 (um)       Leakage     1->0 at slow    Read SNM at fs
   ============  ============  ==========  ==============  ==============
   1.40/0.70     0.15/0.40     5.60 uA     190.9 mV        151 mV
   1.00/0.70     0.15/0.40     4.16 uA     180.4 mV        167.0 mV
   0.70/0.70     0.15/0.80     3.26 uA     176.9 mV        153.3 mV
   0.50/0.70     0.15/1.20     2.73 uA     169.8 mV        149.5 mV
   ============  ============  ==========  ==============  ==============

   The leakage falls by about 3 uA for each um of N1 and would still be near
   1.4 uA with no N1 at all, because N4, N5 and P2 leak too. The
   periphery adds 0.92 uA on VDD in every case.

Fix
   N1 is 0.70/0.70 and P1 0.15/0.80. With 30 samples at slow the 1->0
   margin is 182.0 mV mean and 15.5 mV sigma, 120 mV at mean less 4 sigma,
   and the 0->1 margin is unchanged. The stretch row stays unmet at 3.26 uA
   and is listed as pending.

2 Sense amplifier and column
============================

2.1 HI kicked up at strobe
--------------------------

Symptom
   A read of 0 resolved as 1. The SE edge pushed HI to 1.35 V while DL
   stayed near 1.22 V.

Cause
   Each column's share of HI was about 4 fF against a 30 fF DL, so the
   charge through the SE pass device lifted HI about seven times more than
   DL. Matching only the turn-off step of the precharge does not cover the
   SE step.

Fix
   Each column's share of HI carries a kit MIM capacitor, which brings it to
   the capacitance of a DL, and HI uses the same precharge device as DL.

2.2 Pull-down stack kicked the DL-side node
-------------------------------------------

Symptom
   A read of 0 still resolved as 1 with both latch nodes equal.

Cause
   With the enable at the bottom of the HI-side stack, the inner nodes of
   the stack sat near 0.8 V. When the enable fired they fell and coupled the
   DL-side node down through the gate-source capacitance.

Fix
   The enable transistor is at the top of the stack, so the inner nodes stay
   discharged.

2.3 Static current on a read 1
------------------------------

Symptom
   About 12 fJ more on every read of 1 and every write of 1.

Cause
   The inverter that buffered the DL-side latch node sat at the read-1 clamp
   of about 0.5 V and conducted.

Fix
   The output latch is set and reset by PMOS stacks gated directly by the
   latch nodes and by the inverted local enable.

2.4 Trip point moved the wrong way
----------------------------------

Symptom
   A wider HI-side pull-down (1.6 um) lowered the trip point to 743 mV
   instead of raising it.

Cause
   The pull-down acts on the HI side, so a stronger one helps a read 0
   resolve and moves the trip point down.

Fix
   The pull-down is 0.65 um wide, which puts the trip point near three
   quarters of VDD.

2.5 HI discharged through the latch at every read 0
---------------------------------------------------

Symptom
   An all-0 read drew 0.17 pJ from VDDA, although no cell discharges a
   line. Almost all of it flowed in the first 0.6 ns of the precharge phase.

Cause
   The local enable came from a NAND and an inverter, so it fell one to two
   gate delays after SE. The passes reconnect as soon as SE falls below VDD
   less a PMOS threshold, so for that time each read-0 amplifier still had
   its HI-side node pulled down while HI was being precharged.

Fix
   The enable is SE passed by a transmission gate that the delayed copy opens,
   so it falls with SE itself. A third inverter in the delay opens the gate
   late enough that the passes are off first. VDDA per all-0 read fell to
   0.13 pJ, and the sense amplifiers' own VDD energy fell as well
   because the enable inverter and its crowbar current are gone.

2.6 Output latch stacks too weak at slow
----------------------------------------

Symptom
   With the set and reset stacks at 0.4 um, DOUT never changed in
   column_read at slow, while column_sense and the typical corner passed.

Cause
   Two 0.4 um PMOS in series at ss and -40 C did not overwrite the keeper's
   0.15/0.40 NMOS.

Fix
   The stacks stay at 0.6 um.

2.7 Trip search left unresolved at slow
---------------------------------------

Symptom
   With mismatch at slow, two of five column_sense samples printed no margin.
   Both reads of each sample resolved correctly.

Cause
   A bisection step that forces DL within 30 to 40 mV of the trip point
   leaves both latch nodes near 0.5 V at the end of the run, where every
   device is near its threshold at ss and -40 C. The bench stopped the search
   as a latch that did not resolve.

Fix
   The bisection goes by the sign of the split between the latch nodes,
   which is the way that the latch is heading. A read of 0 or 1 must still
   resolve fully and correctly, or the sample prints no figure.

2.8 Sense bench at ngspice's default tolerance
----------------------------------------------

Symptom
   To save CI time, column_sense was run with a relative tolerance of 1e-3
   (ngspice's default, which the macro benches use). At typical the 20
   samples took a fifth less CPU with the mean distances within 0.6 mV,
   but at slow 4 and at sf 1 of 20 samples stopped with 'Timestep too
   small' in the bench's PRE_N buffer (build/signoff/csr_all).

Cause
   Not traced beyond the logs. The time step collapsed at 10.6 to 10.9 ns,
   just after the strobe, on an inner node of the bench's PRE_N buffer
   (xbpre.net1), and only at the cold corners.

Fix
   None taken. The bench keeps the global 1e-4, and only its trip search
   was narrowed to 0.66 to 0.92 of VDD in six steps.

3 Controller in d_cosim
=======================

3.1 Double clock edges through the bridge
-----------------------------------------

Symptom
   The controller stepped two phases on some clock edges.

Cause
   With separate in_low and in_high thresholds, the adc_bridge passes each
   clock edge through an unknown state, and Icarus counts both 0->x and
   x->1 as a posedge.

Fix
   Clock and reset cross the bridge at one threshold. DOUT keeps the band,
   so a level between the thresholds reads as unknown and counts as an
   error.

3.2 Image path of d_cosim
-------------------------

Symptom
   ngspice did not find the compiled controller image, and with a missing
   image it only warns and runs on with no controller.

Cause
   ngspice runs each deck in a run folder of its own, lowercases the whole
   ``sim_args`` string (so an absolute path with capitals fails), and does
   not expand ``$ROOT`` there. A first fix ran ``cd $ROOT`` before the
   transient, but then the deck could not write its DOUT file into the run
   folder, because ngspice does not see SIGNOFF_DIR.

Fix
   The decks reach the image from the run folder
   (build/signoff/NAME/spec/BENCH/RUN) by a relative path. A wrong path
   leaves the energy window closed, and the DOUT post script then fails.

4 Macro
=======

4.1 Array leakage
-----------------

Symptom
   With every cell holding 1 and the macro idle, VDDA draws 5.6 uA at fast
   (array_leakage), against the stretch row of 0.5 uA.

Cause
   A single cell holding 1 at fast, in a transient with ideal sources, draws
   19.6 nA from VDDA and 2.1 nA from a DL held at VDDA. With N1 shortened to
   0.13 um the cell's own 19.6 nA falls to 4.0 nA, so most of the leakage is
   the off current of the long N1, whose low threshold is what gives the
   write margin.

Fix
   None yet. The stretch row stays unmet and is listed as pending.

4.2 Whole-macro run time
------------------------

Symptom
   The first 60 ns of the read energy bench took 4 min 51 s of CPU at
   typical, so the 1320 ns pattern bench would have passed its 90-minute
   limit.

Cause
   ngspice cuts the truncation tolerance to 1 wherever an XSPICE instance is
   present (d_cosim here), and the project's relative tolerance of 1e-4 adds
   to the step count. Replacing the kit's MIM capacitor on HI by a plain
   capacitor changed nothing (3 min 33 s against 3 min 17 s).

Fix
   The two whole-macro decks restore the analog truncation tolerance
   (``xtrtol=7``) and take ngspice's default relative tolerance (1e-3). The
   same 60 ns then took 2 min 6 s, of which about 1 min is the initial
   operating point.

4.3 Time step stalled at a DOUT edge
------------------------------------

Symptom
   The pattern bench stopped at 1211.55 ns of 1320 ns at typical with
   "Timestep too small" (6.25e-22 s) at the DOUT load gate of bit 15. A
   second run with 2 fF on every DOUT load gate output stopped at the same
   instant. The same deck ran to the end at slow.

Cause
   DOUT reached the controller image through adc_bridges, so d_cosim took
   inputs that switched between clock edges, at times that the analog step
   does not land on. This is the likely cause rather than a proven one: the
   stall went away with the fix below.

Fix
   DOUT no longer enters the controller image. The deck writes DOUT and the
   energy window to a file, and a post script (benches/bit_errors.py) counts
   the bits that miss the pattern, with a level between 30% and 70% of VDD
   counted as an error. The deck then ran to the end at typical, fast, sf
   and fs in the CI run of commit 0fc627c.

4.4 Factoring time on SPARSE
----------------------------

Symptom
   macro_pattern took 89 min of its 90-minute limit at slow in CI, against
   about 27 min at the other corners.

Cause
   Every run used the SPARSE 1.3 solver. Run side by side at slow, SPARSE and
   KLU took the same 14,045 time points and the same 1,470 s of device
   evaluation, but SPARSE spent 3,544 s factoring the matrix against 57 s on
   KLU. Both gave 0 bit errors and 60.3356 pJ.

Fix
   Every run takes KLU through the configuration's ngspice options. With
   the drawn column extracted, one run then took 17.7 to 20.3 min of
   transient analysis at the five corners, with 13,600 to 14,700 time
   points and 1,200 to 2,050 rejected steps, slow the highest on both
   (signoff sim in build/signoff/v_mp).

4.5 Cell names through the macro on the extracted column
---------------------------------------------------------

Symptom
   With the drawn column's layout key, every macro bench stopped at its
   first .ic with "syntax error", and the layout rules bench was refused
   because its command never read the extracted netlist.

Cause
   The extracted column is one flat subcircuit, so the cell node xcell0/a
   is the net xcell0_a there. signoff renames such probes under a listed
   cell placed in the deck itself, but not through the macro, which is not
   listed. The rules script read only the GDS.

Fix
   scripts/netlist.py writes the initial states under the flat names
   (xmacro.xc0.xcell0_a), and column_read and array_leakage probe the sense
   latch and cell nodes the same way. The rules script takes the extracted
   netlist and fails unless every port of the column's subcircuit there is
   labelled in the measured layout. Every macro bench then ran on the
   extracted column (column_read at slow in build/signoff/x_column_read).

4.6 Read energy ratio on the extracted column
---------------------------------------------

Symptom
   macro_energy at typical gave an all-0 read of 2.25 pJ against an all-1
   read of 3.06 pJ, 73.6% against the specification's 60%, with the drawn
   column extracted (build/signoff/me_t). The schematic with no wire load
   gave 0.71 pJ against 0.96 pJ, 74.2%. After the sense amplifier rework of
   section 5.6 the extracted figures were 3.17 pJ and 3.80 pJ, 83.4%
   (build/signoff/v_me).

Cause
   A read of 0 still switches SE, the local enable and the foot of every
   sense amplifier, and its latch drops nhi, which HI and its VDDA precharge
   then restore. The drawn periphery puts 7 to 15 fF of lane on each of
   those nets (SE 14.8 fF, ndl 14.4 fF, nhi 11.3 fF in the first drawn
   column), and the faster latch added gate width on SE, the enable and
   both latch nodes. The read of 1 adds only the DL swing of about 27 fF a
   column, so the all-0 read is most of the all-1 read.

Fix
   None found. The stage-1 figure of 59.1% came from the schematic with an
   estimated 12 fF of DL wire. The energy model (section 6) splits the
   all-0 read at typical into 1.59 pF of sense amplifiers and column
   restores (99.3 fF a column), 0.47 pF of SE line, 0.13 pF of PRE_N line
   and 0.06 pF of RWLEN and the row, 3.25 pJ in all (build/signoff/m_typ3).
   A read of 1 adds only 25.8 fF a column, because the latch drops one of its two nodes on every
   read whatever the data, so nhi and its share of HI cost a read of 0
   about what ndl and DL cost a read of 1.

   Three attempts were made on edited copies of the extracted netlist, each
   run through the model's own benches at typical by hand (folders under
   build/attempts, figures from the model):

   1. Every device gated by SE or the local enables, and the latch NMOS,
      at half width on the drawn wiring (build/attempts/size). The read of
      0 then resolved as 1 in the column bench (DOUT stayed high), so the
      sizing cannot stand on its own.
   2. Every wire capacitance of the sense amplifier, the write driver and
      the SE, HI, PRE_N, WDEN and DINB lanes halved, as for a periphery
      drawn two devices abreast (build/attempts/wire). Every read resolved.
      The all-0 read fell to 2.22 pJ and the all-1 read to 2.75 pJ, 80.7%,
      and the energy per access to 2.47 pJ.
   3. Attempt 2 with the three 2 um and 1 um NMOS under SE at half width
      (build/attempts/enable). Every read resolved, at 2.07 pJ against
      2.61 pJ, 79.5%, and 2.32 pJ an access.

   The ratio barely moves because wiring and sizing shrink the read of 1
   with the read of 0. Reaching 60% needs an all-0 read of about 1.5 times
   the data-dependent part, near 0.8 pJ, which is under half of attempt 3
   with the SE line, the precharge line and the wordline still to pay. A
   sense amplifier whose read of 0 leaves both latch nodes high, or a
   larger array whose DL swing outweighs the latch, is needed. The row
   stood in signoff/pending with its best figure until the sense amplifier
   was rebuilt in its zero-switching form (section 8), whose read of 0
   switches 0.1 fF a column.

4.7 Read bench's request after its last access
----------------------------------------------

Symptom
   Traced in Icarus alone, the column read bench's access list raised its
   request again once done was set, and the controller began a fourth read
   of word 0 at 70 ns after the first access.

Cause
   Its access index was two bits wide for three accesses. The index runs
   to one past the last access, so it wrapped to 0 and the request, which
   is index below the access count, came back.

Fix
   The four access lists then shared one counter, which stopped
   elaboration when its index could not hold the count plus one. The
   stream player (benches/nosdl_stream.sv) has since taken its place with
   a 32-bit index.
   The read list's index is three bits wide. The extra read would have
   started at 85 ns in column_read, after its 72 ns transient, and the new
   image gave the same access time at typical, 6.07 ns
   (build/signoff/v_seq). The other three lists traced the same outputs,
   cycle for cycle, before and after.

5 Column layout
===============

The figures in this section come from the extracted column, signed off with
``signoff run signoff/column.toml`` and simulated with ``signoff sim
signoff/column.toml column_dl``.

5.1 Latch-pair ends too close to their gate contacts
----------------------------------------------------

Symptom
   The first DRC run of the drawn column gave 8 M1.b errors (0.075 um
   against 0.18 um), each at a dummy transistor of the latch rows.

Cause
   A dummy's gate was tied to its rail-side strip by a Metal1 bar 0.16 um
   high, narrower than the 0.36 um gate contact pad, so the bar left a notch
   between the pad and the strip.

Fix
   The bar is as high as the pad.

5.2 Riser ends of neighbouring channels
---------------------------------------

Symptom
   21 M2.b errors (0.13 um against 0.21 um), 16 in the array and 5 in the
   periphery.

Cause
   In the periphery, a gate riser ending on the lowest track of one row's
   gate channel met a drain riser ending on the top track of the next row's
   channel, 0.42 um lower, because both end caps reach 0.145 um past their
   vias. In the cell, the square Metal2 pad of the WWL contact came within
   0.16 um of the Metal2 strap of node B.

Fix
   Every gate channel is followed by 0.1 um of space, and the RWL and WWL
   pads are 0.6 um by 0.24 um, lying along the word lines.

5.3 Substrate tie implant near the cell's NMOS gates
----------------------------------------------------

Symptom
   48 pSD.j errors (pSD 0.27 um from an NFET gate against 0.30 um), three in
   every cell.

Cause
   The cell's NMOS stood 0.45 um above the VSS rail, and the tie's pSD
   reaches 0.18 um above the rail centre.

Fix
   The NMOS stand 0.5 um above the rail and the cell is 4.4 um high.

5.4 Output delay on the extracted column
----------------------------------------

Symptom
   The first periphery, with each row's channels in row order and the lanes
   taken first come first served, gave a DOUT delay from RWL of 7.17 ns at
   typical and 9.38 ns at slow, against 5.37 ns and 5.69 ns on the
   schematic. The DL fall to half VDD was 0.43 ns at typical.

Cause
   The delay line, the enable inverter and the output latch were spread
   over 40 um of rows, so their nodes ran on long Metal4 lanes. Adjacent
   lanes coupled ndl to nhi by 11.4 fF and the SE delay taps by up to
   11.6 fF. The output latch's qb falls through its keeper NMOS alone
   (0.15/0.40 um), which is slow on any added load.

Fix
   The rows were reordered by stage, each channel's tracks packed, and each
   lane placed beside the lanes that run along it for the fewest channels.
   Coupling from ndl to nhi fell to 1.6 fF, the column's wiring to 219 fF
   from 274 fF, and the DOUT delay to 6.46 ns at typical and 8.06 ns at
   slow. The remaining 2.4 ns at slow is still open (section 5.5).

5.5 Access time through the macro with the drawn column
-------------------------------------------------------

Symptom
   With the column's layout key in the macro configuration, column_read at
   slow stopped at its first .ic with "syntax error". The same deck, with
   the cell names typed in the extracted netlist's flat form, gave an
   access time of 9.30 ns at slow (read 0 8.65 ns, read 1 9.30 ns) against
   the specification's 7 ns and the schematic's 5.79 ns.

Cause
   The extracted column is one flat subcircuit, so xcell0/a becomes
   xcell0_a. signoff translates such names under a listed cell placed in
   the deck itself (xcol.xcell0.a in column_dl and column_sense), but not
   under the macro, which is not listed. The delay is the sense amplifier's
   wiring (section 5.4), together with the 16 extracted HI shares.

Fix
   The macro benches take the flat names (section 4.5). The delay was
   removed by reworking the sense amplifier (section 5.6).

5.6 Sense amplifier too slow for its wiring
-------------------------------------------

Symptom
   With the names fixed, column_read at slow gave 9.32 ns (read 0 8.68 ns,
   read 1 9.32 ns) with SE at the columns 5.29 ns after RWL
   (build/signoff/cr_slow_0, extracted column). SE to DOUT took 4.0 ns
   against a budget of 1.0 ns.

Cause
   The same deck with the sense amplifier's nodes saved
   (build/signoff/probe_m0) showed two effects. When the delayed copy of SE
   opened the sixteen transmission gates, every local enable was charged
   from the SE line at once, so SE fell back from 1.02 V to 0.82 V and the
   enables reached half VDD 1.4 ns after SE. The output latch then took
   1.3 ns, because q is set through two PMOS against the keeper and qb falls
   through the keeper's 0.15/0.40 NMOS alone. column_dl at slow with the
   nodes saved (build/signoff/dl_slow_0/probe) shows the same chain with a
   sharp SE: the enable at 0.78 ns, ndl at 1.00 ns, q at 1.89 ns, qb at
   2.76 ns and DOUT at 3.06 ns after SE. Most of each node's 7 to 14 fF is
   coupling between neighbouring Metal4 lanes.

Attempts
   Three designs were tried, each extracted and run with ``signoff sim`` at
   slow. Their figures are given in the following table.

   ====  ======================================  ======================  =========================
   No.   Change                                  Result                  Run
   ====  ======================================  ======================  =========================
   1     Output latch as a NAND pair set by the  6.09 ns from RWL to     build/signoff/mp6
         latch nodes, wider enable chain,        DOUT in column_dl
         enable still passed from SE
   2     Enable taken from VDD through a NAND    7.06 ns access time     build/signoff/cr_slow_2
         of SE and the delayed copy and an
         inverter
   3     Enable is the inverter pair's output,   6.87 ns access time     build/signoff/cr_slow_5
         SE-gated NMOS under the latch foot
         and the HI-side pull-down
   ====  ======================================  ======================  =========================

   column_dl drives SE from a buf_8 and hides the loaded SE line of
   attempt 1. The same column with the macro's SE buffer and fifteen loaded
   sense amplifiers on the line (build/signoff/mpF1/probe, pass gate
   restored) gave 2.1 ns from SE to DOUT. In attempt 2 the NAND's SE input
   held the enable up until SE was well below the passes' threshold, so the
   latch drew on HI for about 0.7 ns after SE fell
   (build/signoff/mp8/probe). An NMOS from the enable to SE, as in the pass
   gate, added a path from SE through the enable's holding NMOS to ground
   while SE rose, and column_sense at typical stopped with the latch
   unresolved (build/signoff/cs_typ_q1).

Fix
   Attempt 3 is kept. The delayed copy of SE is the enable itself, and an
   NMOS gated by SE under the foot turns the latch and the HI-side pull-down
   off as SE falls, at the level at which the pass gate turned them off
   before. The output latch is a NAND pair set low-active by the latch
   nodes, so nothing fights a set and qb falls through 1 um NMOS. A NAND of
   SE and the enable closes the output latch as SE falls. Its SE inputs cost
   0.18 ns of SE edge against closing the latch with the enable alone
   (6.69 ns, build/signoff/cr_slow_3), which left the set stacks open on
   lines that the other columns' reads of 0 pull down. The rows are
   regrouped so that the enable chain, the foot and the output latch sit
   next to each other. The column's own row dout_delay (column_strobe, SE
   from a buf_8) keeps the budget of 1.0 ns from SE to DOUT at slow. The
   figures of the final design are given in the following table, all on the
   extracted column. The distances are the mean and sigma of 20 mismatch
   samples. column_sense now gives the fifteen other sense amplifiers'
   output latches an initial state, because the operating point left the
   new latch pair at mid-rail and two samples at typical stopped with
   'Timestep too small' as those latches resolved
   (build/signoff/cs_typ_6).

   ======================================  ===================  ===========================
   Figure                                  Value                Run
   ======================================  ===================  ===========================
   Access time at slow                     6.87 ns              build/signoff/cr_slow_5
   Access time at typical                  6.07 ns              build/signoff/cr_typ_5
   Access time at fast                     5.67 ns              build/signoff/cr_fast_5
   SE to DOUT at slow (dout_delay)         0.83 ns              build/signoff/column
   Read-0 distance at typical              256.8 mV, 8.7 mV     build/signoff/cs_typ_7
   Read-1 distance at typical              356.6 mV, 9.8 mV     build/signoff/cs_typ_7
   Read-0 distance at slow                 144.6 mV, 7.6 mV     build/signoff/cs_slow_7
   Read-1 distance at slow                 271.3 mV, 8.1 mV     build/signoff/cs_slow_7
   ======================================  ===================  ===========================

   At slow the trip point rose to 881 mV, so the read-0 distance is the
   smaller one, 114 mV at mean less 4 sigma. The access time keeps SE at the
   columns 5.34 ns after RWL at slow, against 5.29 ns before, so the wider
   gates on SE cost little of what the pass gates' charge saved.

5.7 Cell devices after the leakage trade
----------------------------------------

Symptom
   After N1 became 0.70/0.70 um and P1 0.15/0.80 um (section 1.7), the
   layout script stopped at its own check that P1 clears P2, and once past
   it DRC gave Gat.f, Cnt.b, Cnt.e, Cnt.f and M1.b errors in every cell.

Cause
   P1's gate lines up with N1's, and the longer P1 reached P2. The gate
   crossing level was set from N1's top alone, so with the narrower N1 the
   poly contact of the inverter B gates fell within 0.14 um of N2's Activ.

Fix
   N1 is moved right until P1 clears P2 by the device gap, and the crossing
   level is set from the taller of N1 and N2. ``signoff run
   signoff/column.toml`` then ended SIGNOFF PASS with the column unchanged
   at 6.10 x 157.32 um.

6 Energy model
==============

The figures in this section come from the model's own benches at typical,
on the extracted column, run with ``signoff sim signoff/nosdl.toml model``.

6.1 Negative line loads in the periphery bench
----------------------------------------------

Symptom
   The decoder bench stopped at once with "incomplete or empty netlist",
   and its deck held -452.6 fF on the SE line and -19.5 fF on each RWL.

Cause
   The column bench measured each pin's charge through an ammeter, whose
   branch current is positive from the driver into the pin. The charge was
   negated as for a supply, so every pin load came out negative.

Fix
   The charge of an ammeter keeps its sign and only a supply's is negated.
   The SE pin then took 33.9 fC and the PRE_N pin 8.8 fC a column.

6.2 Charges that fall in the next access
----------------------------------------

Symptom
   In the periphery bench the WSEN buffer drew 6.4 fC in the read that
   followed the last write, and the row drivers' charge of a write at an
   unchanged address held no WSB rise.

Cause
   A write's WSEN falls and its WSB rises at the end of P3, which is the
   first edge of the next access, so both charges land in the next window.

Fix
   Every line's charge is summed over the whole access list and divided by
   the accesses that switch it. The rows' share of each write is what is
   left of the rows and address lines once the reads at an unchanged
   address and the decoder bench's address terms are taken out. The
   64-access pattern then came within 1.9% of the transistors (212.4 pJ
   against 209.9 pJ).

6.3 Model 4.6% below the transistors
------------------------------------

Symptom
   In CI f3665e9 the model gave 75.59 pJ for the 64-access pattern against
   79.27 pJ on the transistors, 4.6% low, and 7.81 pJ against 8.13 pJ for
   the mixed stream. In stage 3 the gap had been 1.2%.

Cause
   A copy of macro_pattern that integrates each access's charge on VDD and
   VDDA (build/signoff/split, typical) put the gap at 14 fC of VDD and
   35 fC of VDDA an access. A copy of macro_energy with every block of the
   macro on a supply of its own (build/signoff/split_e) matched the model's
   line events to within 3 fC each and left the whole gap in the columns:
   a write of 1 drew 60.2 fC of VDDA a column against the column bench's
   53.3 fC, and a read of 1 36.0 fC against 34.0 fC. Both copies were made
   for the trace and are not committed. The column bench drove PRE_N, SE
   and WDEN_N from kit buffers that switch together. In the macro they
   come through the line buffers, and WDEN_N passes one stage more than
   PRE_N, so at the end of a write the precharge turns on while the write
   driver still holds DL low. The slower edges of the loaded lines also
   lengthen the restore of a read-1 DL.

Fix
   The column bench drives the three lines through the macro's own line
   buffers, with the other 15 columns' pin charge on each line. A write of
   0->1 now draws 58.4 fC of VDDA a column and a read of 1 36.5 fC, and the
   model gives 78.77 pJ for the pattern (0.6% low) and 8.15 pJ for the
   mixed stream (0.3% high), with 0.728 pJ an access (build/signoff/m_typ2,
   against build/signoff/m_typ before). The overlap itself costs about
   6 fJ a written 1 and was left in the design, because moving the write
   driver's enable would move the macro's write timing.

7 Controller logic and flow
===========================

7.1 Detailed router stuck on two spacing errors
-----------------------------------------------

Symptom
   The controller's detailed routing spent 110 s, and 264 s with a second
   floorplan, on the last two Metal3 spacing errors.

Cause
   The clk pin on the right edge of the die sat beside the stack of vias
   from the cell rows to the VDD ring.

Fix
   Pins are placed on the top and bottom edges only, at 40% utilization and
   a placement density of 0.65. Routing then took 18 s.

7.2 Unknown test in Icarus
--------------------------

Symptom
   The controller bench reported 611 failures on the correct RTL, with
   every read unknown.

Cause
   In Icarus 13, ``$isunknown`` of a concatenation of one-bit signals
   returns 1, so the behavioural macro never stored a word.

Fix
   The bench tests the reduction ``(^{...}) === 1'bx`` instead.

7.3 Stream files in Icarus
--------------------------

Symptom
   A stream player with a ``parameter string`` file name did not elaborate
   ("Unable to bind variable"), and ``$readmemh`` carried on with a warning
   after a missing file, a short file or a bad character.

Cause
   Icarus 13 does not pass a string parameter on to an instance, and
   ``$readmemh`` never stops a simulation.

Fix
   The file name is an untyped parameter. The player stops on a file it
   cannot open or a word it cannot read, and the image is built with the
   access count that scripts/streams.py reads strictly from the same file.
   A plusarg in d_cosim's sim_args reached Icarus too, but ngspice
   lowercases it and takes an equals sign in it for a parameter.

8 Energy rework
===============

The figures in this section come from the extracted column with the
periphery drawing of the time, simulated with ``signoff sim`` at the corner
named, without mismatch unless a sample count is given.

8.1 Deciding gate's inverter loaded HI
--------------------------------------

Symptom
   In the first cut of the zero-switching sense amplifier the read of 1 was
   lost in column_read at slow, and HI fell to 0.85 V during the read.

Cause
   The inverter on x was drawn long to set its threshold. Its gate, with
   the x lane, is charged from HI through the deciding PMOS, and 16 columns
   reading 1 drew HI down until x no longer crossed the inverter's
   threshold in time.

Fix
   The inverter on x is at minimum size, and the node x is kept short in
   the drawing. The trip point is set by the deciding pair alone.

8.2 Read of 0 slow through a weak latch
---------------------------------------

Symptom
   With the output latch's PMOS at 0.15/0.30 um, column_sense at slow found
   DOUT still at 0.996 V 1.1 ns after SE on a read of 0, and at 0.547 V at
   fs (build/signoff/w_all). column_read at slow gave 6.04 ns. Shortening
   the latch PMOS to 0.13 um then lost the read of 1 in column_strobe at
   slow and fast (build/signoff/t2), with qb held at 0.86 V.

Cause
   A read of 0 pulls q down through the reset stack, and DOUT then waits
   for qb to rise through the latch PMOS alone, which at 0.30 um was too
   weak at ss and -40 C. The set stack's gate was x, which rises only as far
   as HI (0.87 V at slow in column_strobe), so its 0.3 um stack could not
   overturn a short PMOS.

Fix
   A second minimum inverter restores the decision to full swing (xx) for
   the set stack, both stacks and the SE foot are 0.6 um, and the latch
   PMOS are 0.15/0.13 um. column_strobe at slow gave 0.33 ns for the read
   of 1 and 0.82 ns for the read of 0, against 1.0 ns, and column_read at
   slow 5.76 ns (build/signoff/st2 and r2_slow). The read of 0 with DOUT
   unchanged still switches only the SE foot.

8.3 Line wire counted twice
---------------------------

Symptom
   With the lines resized, the model at typical gave 116 fF for the PRE_N
   line and 92 fF for WDEN, against budgets of 90 fF and 30 fF
   (build/signoff/m2).

Cause
   The buffers of PRE_N, WDEN and SE still carried an estimate of the
   whole line's wire (20 fF and 10 fF), while the lines are drawn across
   the columns and extracted with them, so the model's periphery bench
   counted the wire once in the buffer and once in the columns' pin charge.

Fix
   Those buffers carry only the stub from the buffer to the first column,
   2 fF. PRE_N fell to 98 fF (build/signoff/m3). The rest of the excess is
   the lanes of the drawing, which section 8.4 takes up.

8.4 Energy per access over 1 pJ on the drawn periphery
------------------------------------------------------

Symptom
   With the new sense amplifier and the lighter lines on the first drawing
   of the periphery, the model at typical gave an energy per access of
   1.096 pJ, the mean write, against the limit of 1 pJ
   (build/signoff/m3). The new drawing of seven rows brought it to
   0.999 pJ (build/signoff/m4), met by 0.15%. The model's events showed a
   write of 0->0 at 8.4 fF a column (budget 4 fF), the WDEN line at 76 fF
   (budget 30 fF) and the PRE_N line at 106 fF (budget 90 fF).

Cause
   Each write driver made its own enable, a NAND of WDEN and PRE_N, so a
   write of 0 with DIN unchanged still switched that node in every column.
   Its wire ran between the two driver rows (5.8 fF extracted), and PRE_N
   and WDEN each came down to both rows as well as the precharge row (5.7 fF
   and 4.9 fF of wire a column).

Fix
   The NAND moved out of the columns into the WDEN line buffer
   (nosdl_ctrlbuf_wden), whose line WDEN_N, active low, drives the three
   enable gates of each driver. PRE_N now serves the precharge row alone
   (1.7 fF of wire a column). The model gave 0.713 pJ an access, a write of
   0->0 at 0.66 fF a column and PRE_N at 36 fF (build/signoff/m5).

8.5 WDEN line and DIN toggle over their budgets
-----------------------------------------------

Symptom
   The model at typical gives the WDEN_N line with its buffer at 82.7 fF
   against the budget's 30 fF for WDEN, and a DIN toggle at 8.04 fF
   against 8 fF (build/signoff/m5).

Cause
   The budget split the driver's enable between the line (30 fF) and the
   column's write of 0->0 (4 fF a column, 64 fF for 16). With the enable
   made once in the buffer, the line carries 16 times three enable gates
   and its wire, which has to reach the PMOS row and the NMOS row of the
   driver (4.2 fF extracted a column), while the 0->0 write falls to
   0.66 fF a column. DINB likewise reaches both driver rows (3.4 fF of wire
   a column, and 4.0 fF on the driver's din node).

Fix
   None taken. The line and the 0->0 writes of 16 columns together come to
   93 fF against the budget's 94 fF for the two, and the energy per access
   stands at 0.713 pJ against its limit of 1 pJ. Drawing the driver as a
   CMOS pair of rows with joined gates, as the sense amplifier is, would
   take both lines into one channel.

8.6 Whole-macro pattern stopped at slow
---------------------------------------

Symptom
   macro_pattern at slow stopped at 998.06 ns of its 1,320 ns with
   "Timestep too small", a step of 6.25e-22 s, on the internal node of the
   bench's kit buffer that drives PRE_N (signoff sim at slow on commit
   7aa7aab, run again with the stop's nodes saved in build/signoff/mpt_stop).
   The same bench at the same tolerances had run at every corner on the
   stage-3 periphery.

Cause
   The stop came 0.45 ns after a fall of the clock, in a precharge with
   PRE_N low and steady, and no node of the macro was moving. A step of
   6.25e-22 s is below the resolution of the time itself at 1 us (about
   2e-22 s in double precision), so the step could no longer be taken.
   The bench ran at ngspice's default relative tolerance of 1e-3 with the
   truncation tolerance of 7, loose enough that the clock buffer's output
   overshot to 1.27 V in the saved points. The tolerances set where the
   time points fall, and the new periphery moved them onto this stall.

Fix
   The bench's relative tolerance was halved to 5e-4, which runs the
   pattern at slow in 1,494 s of CPU with 0 bit errors
   (build/signoff/mpt_5e-4). A truncation tolerance of 3 at 1e-3 also ran
   it, in 1,599 s (build/signoff/mpt_xtrtol3). The halved tolerance was
   then run at the other four corners (build/signoff/mpt_5e-4_rest).

8.7 WSB dip after the lighter row drivers
-----------------------------------------

Symptom
   With the stage-4 row drivers the rowdrv bench gave a WSB dip of
   19.08 mV at slow and 14.09 mV at fs, against 0.041 mV on the stage-3
   drivers and a limit of 50 mV. Each dip fell on a row just after its
   own write, 2.1 ns into the next access as the bench counts it.

Cause
   The dip is the row's own WSB returning after its write, and no row
   glitches. At slow the clock edge that ends the write drops the WSEN
   line at 1.43 ns and the row select at 1.56 ns, WS falls at 1.63 ns,
   and WSB passes half the supply at 2.18 ns and comes within 1 mV of it
   at 3.92 ns. The bench ends a row's own write 2 ns after its P3, which
   is 3.15 ns after the clock edge, while WSB is still 31.6 mV low, and
   its minimum takes the first simulation point inside the window. The
   WSB pull-up went from 1.5 um on about 37 fF to 0.6 um on the extracted
   65.7 fF, so the return is about 4.5 times slower. With the exclusion
   held to 6 ns after P3, every row's WSB stays within 0.002 mV of the
   supply, and the selects of the rows not addressed rise at most 4 mV.
   The enable still leads the decode at the end of a write, so the new
   row's select rises with the WSEN line already at 0.11 V. It is not the
   race of the design review's finding 22.

Fix
   None taken. The design is not at fault, and the row passes. The return
   ends 0.02 ns after the WSEN rise in the middle of the next P0 at slow,
   which is the edge that the check for the previous row's WSB pulse must
   keep in its window, so the bench's window was left as it is. The trace
   ran rowdrv at slow and at fs on a copy of the deck that saves the row
   driver's inner nodes (build/signoff/wsb_trace and wsb_trace_fs, 122 s
   of CPU each).

9 Bank
======

The figures in this section come from the bank's benches at typical unless
a corner is named, run with ``signoff sim signoff/bank.toml``. Runs before
the bank column was drawn used its schematic.

9.1 Operating point of the bank with its cells held
---------------------------------------------------

Symptom
   The first whole-bank pattern run held every cell of the bank by .ic, as
   the macro's benches do. After 5 minutes of CPU it was still in the
   operating point's gmin stepping, with a singular matrix reported at
   WSB0 (build/signoff/smoke_bank). Holding only the 64 cells of the four
   pattern rows stalled the same way. A start from uic with the cells held
   got past the first point, but every row driver then started with its
   inner nodes at 0 V, so each WWL and WSB pulsed in the first 0.2 ns and
   the window's kit buffer glitched high at 1 ps.

Cause
   Not traced further, and not the floating supply of section 9.2: with
   the supply mended, the operating point with every cell held was still
   in gmin stepping after 4 minutes of CPU at slow (build/signoff/br3,
   optest.sp). Without any .ic it takes 729 iterations and about 40 s, but
   the state that it leaves is not a fixed one: 48 of the 64 cells of the
   pattern rows held 1 at typical (build/signoff/bp2), cells of rows 62 and
   63 held 1 at slow (build/signoff/br2), and the output latches settle
   half way at 0.6 V.

Fix
   The bank's benches start from the operating point with no cell held,
   and hold only the 16 output latches. Every word that a bench reads is
   written first. The pattern bench and the model take the pattern's
   energy from its fifth access on, after the first four writes, whose
   energy rests on the state that the operating point left.

9.2 Supply of the bank column and decoder left floating
-------------------------------------------------------

Symptom
   The first whole-bank pattern run at typical gave 88 bit errors of 192,
   an all-0 read costing as much as an all-1 read, and WSB dips of over
   1 V (build/signoff/bp1). A shorter run (build/signoff/dbg2) showed
   every high level of the decoder, the row drivers and DOUT falling
   together, from 1.20 V to 0.98 V over 95 ns, while the VDD source held
   1.2 V. The read bench at slow found RWL63 at no more than 0.947 V.

Cause
   ngspice 45 renames a subcircuit port that stands 100th or later in its
   list to the global parameter of the same name. The sign-off header sets
   the parameter vdd, and the bank column (201 ports) and the decoder
   (203 ports) listed VDD last, so every device below them was tied to one
   floating node named {vdd} instead of the supply. A test deck with a
   resistor under a subcircuit of 100 ports showed it, and the same deck
   with VDD first in the list, or with 99 ports, did not. The 16-row column
   has 57 ports and was never hit.

Fix
   The bank column lists its own lines (HI to VSS) ahead of its row lines,
   and the decoder its supplies first. The macro column keeps its order.

9.3 Old row's WSB late and a new group line early at slow
---------------------------------------------------------

Symptom
   The first cut of the decoder gave 45 faults at slow in bank_decoder
   (build/signoff/dec_first_slow): the row addressed before held its WSB
   more than 100 mV below the supply 2 ns into the next access, and a
   row of the new group saw its line rise while the old group's WSEN
   segment was still high.

Cause
   The row driver's WSB pull-up, 0.60 um, took the 66 fF of a bank row
   back too slowly once WSEN fell, and the 0.15 um device that opens it
   was slow in turn. The old group's WSEN segment and the WSEN trunk fell
   through 0.40 um and 0.30 um pull-downs, behind the new A[2:0] line.
   These runs predate the mended port order of section 9.2, so the
   decoder's supply was the floating node there, which slowed every edge
   a little more.

Fix
   XPT of nosdl_rowdrv64 became 1.20 um and XNB 0.30 um, XNS of
   nosdl_group 0.80 um and XN2 of nosdl_ctrlbuf_group 0.60 um. With the
   port order mended, bank_decoder at slow gives 0 faults, the weakest own
   level at 1,048.5 mV and the decoder settled 1.00 ns after the address
   (build/signoff/dec2).

9.4 Enable lines over their budgets
-----------------------------------

Symptom
   The bank model at typical gives RWLEN with its group segment and the
   selected RWL at 77.1 fF against the budget's 60 fF, and WSEN and WWLEN
   with one segment each at 102.9 fF against 60 fF
   (build/signoff/bm5).

Cause
   A group segment runs past the eight rows of its group and reaches them
   from the control block at the array's lower left corner, 301.6 um of
   wire at 0.17 fF/um for group 7, about 51 fF before any gate, and the
   segment's driver and its row gates add the rest. The budget allowed
   60 fF for the segment, its gates and the selected line together; it
   took the segment as eight rows long.

Fix
   None taken. The three enables cost 0.10 pJ more on a write and 0.02 pJ
   more on a read than their budget, and the energy per access stays below
   its limit of 1 pJ. Placing the group gates beside the control block
   and running each group's segment only over its own rows would cut the
   wire to about 38 um a segment, at the cost of eight trunks.

9.5 Bank write over 1 pJ
------------------------

Symptom
   The first bank model at typical gave a mean write of 1.081 pJ, the
   energy per access, against the limit of 1 pJ (build/signoff/bm1), with
   the WDEN_N line at 82.6 fF against its budget of 30 fF and WSEN with
   WWLEN at 114.7 fF against 60 fF. Holding the precharge off through the
   write drivers' enable brought it only to 1.074 pJ (build/signoff/bm4).

Cause
   The WDEN_N line reached the driver's enable gates in two rows of the
   column, as in the macro (section 8.5), 4.2 fF of wire a column. The
   decoder's wire was estimated at a basis of 0.20 fF/um, above what the
   drawn row lines of the bank column give. The wider bank precharge
   overlapped the drivers that held DL low at the start and the end of a
   write (section 9.6).

Fix
   Three changes. The bank column's write driver was drawn as one CMOS
   pair of rows with joined gates, so WDEN_N and DINB each run on one
   Metal3 track over their gate contacts: 1.37 fF and 0.81 fF a column
   extracted, and the WDEN_N line with its buffer at 38.1 fF. The
   decoder's wire takes 0.17 fF/um from the bank column's drawn row lines.
   The precharge and the drivers hand over to each other at both ends of a
   write. The mean write came to 0.941 pJ (build/signoff/bm5). WDEN_N
   stays 8.1 fF over its budget, because the line still has to cross 16
   columns with three enable gates each.

9.6 Precharge against the write drivers and the read stack
----------------------------------------------------------

Symptom
   With the macro's plain line buffers on the bank's lines, the model's
   write of 0 to 1 cost 3.020 pJ at typical (build/signoff/bm1), and
   2.943 pJ once the precharge was held off through the drivers' enable
   (build/signoff/bm2).

Cause
   The bank's DL precharge is twice the macro's (0.30 um for the 64-cell
   line). PRE_N turned it on at the start of P3 while WDEN still held the
   drivers on, so it drew through a driver holding DL low, and at the
   start of a write the drivers came on before it was off. The same holds
   for a read: RWLEN, SEW and PRE_N change on one clock edge at the end of
   P2, and RWL falls only after the trunk, the group gate and the row
   driver, about 1 ns later at slow by the decoder's own settling, while
   the precharge turns on through two stages. This last was found by
   reading the timing, not by a run.

Fix
   The precharge line has a buffer of its own, nosdl_ctrlbuf_precharge, a
   NOR of PRE_N and the drivers' enable, so that the precharge turns on
   only once WDEN_N is back high, and the bank's WDEN buffer waits for the
   precharge line in turn. With AW = 6 the controller drops RWLEN at the
   falling clock edge in the middle of P2, so every wordline is down
   before the precharge (a change to the plan, recorded in the design
   review).

9.7 Replica charge over its budget
----------------------------------

Symptom
   The first replica cost 238 fF a read at slow and 241 fF at typical
   against the budget's 150 fF (build/signoff/old_slow and ab_old, the
   sampled bench bank_sense).

Cause
   The plan's replica RWL path is a full copy of the path of the row that
   reads last, group gate, row NAND2 and driver with the load of one RWL,
   and that RWL stayed up to the end of P2, as the data rows' do.

Fix
   The replica RWL path became a copy of the group-7 path scaled to 0.196
   of its devices and line loads (nosdl_replica_rwl), which the bench
   replica_rwl holds against a full-size copy from the same trunk: the
   replica RWL crosses half the supply between 7.8 ps ahead and 23.6 ps
   behind the full-size one over the five corners (build/signoff/
   replica_rwl in the replica's work). DONE_N takes the place of the
   replica row's select, so the replica RWL falls as soon as DONE is set.
   The replica came to 157.6 fF at slow (build/signoff/n1_slow), and
   148.2 fF with the second precharge of section 9.8 (build/signoff/
   n2_slow).

9.8 RDL and DL short of the supply at the end of P3
---------------------------------------------------

Symptom
   After the change of section 9.7, RDL ended P3 11.2 mV below the supply
   at slow (build/signoff/n1_slow), and a read-1 DL ended it 10.3 mV
   below (build/signoff/bs_base), against the plan's 10 mV.

Cause
   RDL carries a bank DL's load with only the 0.30 um precharge of a data
   column, and the replica's detector draws on the line until DONE is
   cleared. The data DL falls further than the replica line before SE at
   slow, and PRE_N turned the precharge on through a 0.30 um pull-down in
   its buffer, half the width of the pull-up, so the restore started late
   in P3.

Fix
   RDL has a second precharge, the 0.15 um device of the HI line, which
   took it to within 0.04 mV (build/signoff/n2_slow). XN2 of
   nosdl_ctrlbuf_precharge became 0.60 um, as wide as its pull-up, and
   the read-1 DL ends P3 5.5 mV below the supply at slow
   (build/signoff/bs_xn2).

9.9 Whole-bank runs over the CPU budget
---------------------------------------

Symptom
   The bank's sign-off took about 90 min of CPU against the 75 min of the
   plan (nosdl architecture, section 7), and bank_pattern alone 36.6 min:
   2,198 s of transient analysis on 6,545 time points and 27,377 Newton
   iterations (run on commit de5415d, build/signoff/bank). CI on commit
   5c7b6ce took 2,618 s of wall time, close to its 45 min bound.

Cause
   An access cost about 100 s of CPU, nearly all of it in the transistor
   models of the 1,024 cells and the periphery: a 40 ns run took 129.8 s
   with the extracted column's capacitors and 121.7 s with them left out.
   The time points were set by events, not by the largest step: the
   pattern's first 142 ns took 1,984, 1,977 and 1,956 points with largest
   steps of 0.5, 1 and 2 ns. A list of every time point from 20 to 60 ns,
   two accesses, held 466 points, 217 of them in the 0.45 ns after a clock
   edge, also where no enable moved: the clock was a pulse source through
   a kit buffer and a bridge, whose two break points and edge took about
   13 points, eight edges an access.

   Two other changes were run and not kept. Trapezoidal integration took
   18% less time on the 142 ns run, with 1.6% more energy in its two reads,
   and it would have left the bank's whole runs on another method than the
   rest of the project. A relative tolerance of 1e-3 saved 11% of bank_read's
   iterations and moved its DL at SE from 42.4 to 40.8 mV at slow.

Fix
   The bank's harness clocks the controller image from a digital
   oscillator, with no analog node, so the clock's edges add no time
   points; the controller's outputs still reach the bank through the
   bridges and kit buffers. From 20 to 60 ns the run took 271 points. The
   whole pattern took 1,311 s on 3,996 time points and 19,999 iterations,
   with 0 bit errors, 33.23 pJ against 33.32 pJ before, an energy ratio of
   14.59% against 14.6% and a WSB dip of 6.29 mV against 6.3 mV
   (build/signoff/osc_pat, in a work tree holding the harness of commit
   d5abfb3). A bank_read run fell from 134 s to 62 s at typical. The
   bank's whole sign-off on commit d5abfb3 (build/signoff/bank) then took
   about 58 min of CPU, 21.8 of them in bank_pattern, and ended SIGNOFF
   PASS.

   With the clock alone changed, SE came 20 ps earlier to 29 ps later
   after RWL over the five corners, and the whole bank's DL at SE moved by
   -6.1 to +5.7 mV (build/signoff/osc_read). That is the numerical spread
   of the replica's race in these runs, and it takes up part of the 15 mV
   allowed between the sampled bench and the whole bank: the largest
   difference became 12.0 mV, at sf.

9.10 Planted late-WWLEN fault no longer applied
-----------------------------------------------

Symptom
   CI on commit 5c7b6ce ended SIGNOFF FAIL for signoff/nosdl.toml: the
   patch of the fault logic_wwlen_late exited with 1, its one hunk failed.

Cause
   Giving the controller its address width and splitting the bank's RWLEN
   realigned the assignments of the enables in the controller, so the
   patch's context no longer matched. After that change only the bank's
   configuration and the controller's benches were run, never the macro's
   faults.

Fix
   The patch was written again against the controller as it is, with the
   same change: WWLEN decoded from the registered phase. Applied to a copy
   of the project, ``make logic`` and the controller testbench reported
   2,133 failures, WWLEN high in write P3.

10 Sign-off runs
================

10.1 Whole-array runs past their time-out
-----------------------------------------

Symptom
   CI on commit 1d9c389, on a clean clone, ended SIGNOFF FAIL for the
   macro and the bank. macro_pattern at typical, fast and slow and
   bank_pattern at typical were stopped at their 45-minute time-out, so
   the pattern, energy ratio, WSB dip and model error rows had no value.
   Every goal that was measured was that of CI 743f2c5. The whole run
   took 65.8 min and 450.7 CPU-min, against 36.9 min and 254.4 CPU-min on
   743f2c5.

Cause
   The machine was slower. bank_decoder took 430 s and 458 s of analysis
   at slow and fast against 258 s a corner in CI 743f2c5, and bank_sense
   35.4 min against 17.0 min, 1.7 to 2.1 times as long. macro_pattern at
   sf and fs ended after 42 and 44 min, so the three others and
   bank_pattern, whose runs are the longest, passed 45 min.

Fix
   signoff/nosdl.toml and signoff/bank.toml set patience = 2, which
   doubles every time-out. No circuit, bench or limit changed. This
   shortens nothing, so on such a machine CI stays above the project's
   bounds of 45 min and 260 CPU-min, as the run on 1d9c389 already was.
