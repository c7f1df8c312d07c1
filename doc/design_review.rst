.. ===========================================================================
.. design_review.rst    faults found in the nosdl plan
.. ===========================================================================

=====================
nosdl design review
=====================

1 Scope
=======

The plan of the macro was read against the specification, the locked limits
and the reference paper by reviewers who had no part in it. They worked
concrete cases through it by hand (headroom, corners, the controller's
sequences, the energy and CPU budgets) and reported only the faults that they
could show with a failing case. A second reading of the plan added two cases
on the statistics of the sense margin and on the timing seen by the column
bench. Every fault is listed below with the fix now in the design and the
bench or row that covers it. The result column says what the covering run
showed, and names the run.

2 Findings
==========

The findings are given in the following table. Severity is S (the macro or a
figure would be wrong) or M (a budget or a margin would be off).

.. list-table::
   :header-rows: 1
   :widths: 4 28 4 28 18 18

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - Result
   * - 1
     - DOUT returns to a fixed level in every precharge phase, so a read 1
       after a read 0 has no DOUT edge and access time is void
     - S
     - An output latch, transparent while the delayed SE is high, holds DOUT
       to the next read
     - column_read in both orders, macro_energy
     - column_read at typical (signoff sim): DOUT falls and rises in separate reads, so it is held between them
   * - 2
     - An inverter pair gives DL = DIN, so every bit is stored inverted, and
       a NAND4 followed by NAND2 and an inverter selects the 15 other rows
     - S
     - DIN passes one inverter at the macro input (DL = NOT data). The row
       driver is NAND4, inverter, NAND2 with enable, inverter. WSB is
       NAND2(select, WSEN) and two inverters
     - pattern_typical, node A after a write of 1 in cell_write
     - pattern_typical gives 0 bit errors at typical (CI run of commit 0fc627c, schematic)
   * - 3
     - The column and decoder benches are driven by bench sources, so the
       control-line energy (15 to 25% of the pattern) reaches no model
       parameter
     - S
     - A periphery bench with full line loads, and every parameter bench
       counts the charge of its control inputs on the supply it measures
     - model_error_pct at typical
     - 4.6%: the model gives 75.59 pJ for the 64-access pattern against 79.27 pJ on the transistors (model bench and macro_pattern in CI f3665e9, extracted column; 1.2% on the stage-3 design). The periphery bench drives every control buffer from the controller's edges with 16 columns' pin charge on its line
   * - 4
     - The 1->0 write fails at sf and slow, 1.08 V and -40 C, because N4
       raises B only to WWL less a threshold of about 0.62 V with body effect
     - S
     - The cell is sized at sf first, inverter A skewed low, N4 wide. The
       margin is measured as the macro runs a write and may be negative
     - cell_write at slow and sf, pattern_corners at sf
     - cell_write without mismatch: 152 mV at slow, 202 mV at sf. Five samples at slow: mean 171 mV, sigma 14 mV, 113 mV at mean minus 4 sigma (signoff sim, schematic)
   * - 5
     - Through an NMOS pass gated by SE, the sense pull-down gate reaches
       only about 0.42 V at slow and cold
     - S
     - The pull-down gate is the DL-side latch node, with SE as a series
       enable
     - column_sense at slow and sf, macro_pattern at slow
     - column_sense at slow without mismatch: read-0 distance 286 mV, read-1 distance 238 mV (signoff sim, schematic)
   * - 6
     - SE enables the latch before it isolates the lines, so each read-0
       amplifier draws charge from the shared HI line
     - S
     - SE turns the passes off and a delayed local enable turns the latch
       on. column_sense puts 15 schematic stand-ins on HI beside the column,
       each a precharge, a MIM square, 1 fF and a sense amplifier that
       reads 1
     - column_sense at typical and fast
     - column_sense with its HI stand-ins resolves at every corner without mismatch, and macro_energy reads FFFE and 0001 without error at typical (signoff sim, schematic). The macro read at fast is not run yet
   * - 7
     - The rows judged on the extracted column would pass on the schematic
     - S
     - The drawn column gets its layout key, and until then a pending row
       says that access_time and the sense margin are judged on the
       schematic
     - signoff/pending (the column is not drawn yet)
     - pending
   * - 8
     - The CPU budget sums to 244 minutes before faults and builds, and one
       macro run may pass the 30-minute default time-out
     - S
     - One macro_pattern run is timed, the bench gets 90 minutes, runs save
       only the measured nodes, and the sparse solver is replaced by KLU
     - timed signoff sim of macro_pattern at typical and slow, wall time of
       CI
     - macro_pattern took 64 min of CPU at slow and 25 min at typical (signoff sim). CI wall time is in the README
   * - 9
     - The read-1 sense distance taken on DL (near 0 V) reports about 0.7 V
       where the latch node sees 0.1 to 0.2 V
     - S
     - Both distances are measured on the DL-side latch node at strobe
     - column_sense at slow with the latch node probed on a read 1
     - column_sense at slow: the read-1 level is taken on the DL-side latch node, 238 mV below the trip point (signoff sim, schematic)
   * - 10
     - HI's turn-off step differs from DL's, which favours reading 1
     - M
     - HI's precharge and load are sized to give the same step
     - hi_minus_dl_mv in column_sense
     - hi_minus_dl_mv is -19 mV at typical and -15 mV at slow without mismatch (signoff sim, schematic)
   * - 11
     - The droop and leakage budgets contradicted each other
     - M
     - One figure of 1.5 nA a cell at fast, a droop budget of 30 mV, and
       array_leakage with all cells holding 1
     - array_leakage at fast, the read-0 level in column_sense
     - array_leakage is 5.6 uA at fast, which misses the stretch row (listed as pending)
   * - 12
     - Reset during a write clears the address while WWL is enabled, so
       row 0 can rise
     - M
     - Reset drops the enables at once and clears the address and data at
       the next clock edge
     - controller_bench, ctrl_cosim
     - controller_bench asserts reset in each half of every phase of a read and of a write, then reads every word back: 885 accesses, 18 resets and 7,780 half phases checked with 0 failures (signoff sim in build/signoff/ctrl, RTL in Icarus). ctrl_cosim checks the phase table at every corner
   * - 13
     - The write driver fights the precharge at the start of P1
     - M
     - The drivers are enabled by WDEN_N, which the WDEN line buffer makes
       as a NAND of WDEN and PRE_N, so it is off whenever the precharge is
       on
     - column_write
     - column_write at slow, fast, sf and fs on the extracted column: write_state_errors = 0 (signoff sim in build/signoff/cw_all)
   * - 14
     - The energy table undercounted the SE, PRE_N and address-change
       energy
     - M
     - Recounted
     - macro_energy
     - macro_energy at typical: 0.711 pJ for an all-0 read and 1.203 pJ for an all-1 read, 59.1% (signoff sim, schematic)
   * - 15
     - The first read SNM target left too little room for sampling error
       in a 30-sample sigma
     - M
     - Target mean 215 mV
     - read_snm_mean and read_snm_sigma
     - cell_snm without mismatch: 151 mV at fs, the lowest corner. Five samples at slow and sf gave a sigma of 9 mV (signoff sim, schematic)
   * - 16
     - The model printed no droop
     - M
     - The model prints droop_mv
     - the model bench
     - 0.045 mV at typical (model bench in CI f3665e9) and 6.16 mV at fast (build/signoff/m5_fast), beside a read-0 distance of 547.7 mV or more on DL at strobe in column_sense (CI f3665e9)
   * - 17
     - A delayed SE that is also delayed on its fall keeps the output latch
       transparent after the passes reconnect the latch to the precharging
       lines
     - S
     - A NAND of SE and the local enable closes the output latch as SE
       falls, and an NMOS gated by SE under the latch foot turns the latch
       off before the passes reconnect it
     - column_read with DOUT held through P0, bit_errors
     - column_read at slow on the extracted column: DOUT moves 6.5 mV from
       the SE fall of a read of 0 to the next strobe (signoff sim,
       build/signoff/cr_slow_5)
   * - 18
     - Taking the smaller sense distance in each sample folds the trip
       point's spread into a narrow distribution. With both distances at
       190 mV and a trip-point sigma of 40 mV, each distance is 30 mV at
       mean minus 4 sigma, yet the goal on the smaller one computes 62 mV
     - S
     - The read-0 and read-1 distances are printed as figures of their own,
       each with its mean and sigma rows and a 60 mV goal in the project's
       configuration, beside the locked row
     - sense_read0 and sense_read1 rows
     - Five samples at typical: read-0 distance 388 mV with a sigma of 23 mV, read-1 distance 389 mV with a sigma of 30 mV (signoff sim, schematic)
   * - 19
     - A column bench that applies RWL and SE exactly 5 ns apart leaves out
       the macro's skew between the row driver and the SE buffer (0.3 ns at
       slow in the plan's own budget)
     - S
     - column_read launches RWLEN and SE on clock edges 5 ns apart through
       the macro's control buffers and row driver, with full 16-column line
       loads
     - column_read at every corner
     - column_read at typical: SE reaches the buffered line 4.9 ns after RWL and the access time is 5.35 ns, before the sense enable was reworked (signoff sim, schematic)

3 Review of the write sequence
==============================

After the first whole-macro runs, the access sequence was changed so that a
write drives DL from P0 with no precharge there, WWL spans P1 and P2, write
select runs from the middle of P0 to the end of P3, SE is high in P2 only and
both kinds of access precharge in P3. The changed plan and the built circuits
were read again in the same way. The findings are given in the following
table, numbered on from section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 28 4 28 18 18

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - Result
   * - 20
     - With WWL in one phase, the 1->0 write at slow gave 155 mV mean and
       18 mV sigma over 30 samples, 82 mV at mean less 4 sigma, because B
       rises in weak inversion near the end of the write
     - S
     - WWL over P1 and P2, write select from the middle of P0 to the end of
       P3, the write driver from P0 with no precharge there
     - cell_write with 30 samples at every corner, pattern_corners
     - cell_write through the NOR-gated write driver: lowest mean 179.9 mV (slow), largest sigma 16.0 mV (sf), 115.9 mV at mean less 4 sigma (CI f3665e9, schematic cell); 118.4 mV on the stage-3 driver
   * - 21
     - A write with no precharge left DL low after a written 1, so the
       energy of an access depended on the one before it (7 to 11 pJ of DL
       restores in the 64-access pattern)
     - S
     - Both kinds of access precharge in P3, so every access starts and
       ends with DL and HI high
     - model_error_pct at typical, a second pattern of alternating reads
       and writes (goal mixed_model_error_pct)
     - 4.6% on the 64-access pattern, and 3.9% on 8 alternating writes and reads over random data (7.81 pJ against 8.13 pJ), model bench, macro_pattern and macro_mixed in CI f3665e9
   * - 22
     - The 0->0 write energy after a write of 1 paid for raising DL, and
       the 0->1 write after a read paid nothing for it
     - M
     - The P3 precharge above, and column_write takes each write over its
       own 20 ns, P3 included
     - column_write at every corner
     - column_write on the extracted column: 92.0 fJ for 0->1 and 0.73 fJ for 0->0 at typical, 0.79%, and at most 5.34% (fast), against the stretch row's 20%, with write_state_errors = 0 at every corner (CI f3665e9); 20.2% at typical on the stage-3 driver
   * - 23
     - SE fell in the write's P0 while the driver pulled DL and the
       DL-side latch node low, so DOUT could flip when a write followed a
       read
     - S
     - SE is high in P2 only, so a whole phase separates its fall from any
       falling DL
     - dout_hold_write, a read of 0 followed by a write of 1 with DOUT
       probed through the write in column_read, and bit_errors
     - With the zero-switching sense amplifier, DOUT rose by 1.16 mV at most, at fast, against 100 mV, and by 0.62 to 0.96 mV at the other corners (CI f3665e9, extracted column)
   * - 24
     - WSEN rose about 70 ps before the old row's select fell, so that
       row's WSB dipped for about 80 ps, about 60 fJ a write
     - M
     - WSEN rises from the falling clock edge in the middle of P0, after
       the decoder has settled
     - wsb_dip, rowdrv with the address and WSEN from the controller's
       own edges over eight rows, phase_table in ctrl_cosim
     - WSB dipped by 19.08 mV at most outside a row's own writes, at slow, against 50 mV (CI f3665e9, schematic; 0.041 mV with the stage-3 row drivers), and every controller edge lay within 0.1 ns of the phase table at every corner (CI f3665e9)
   * - 25
     - cell_write passed the 0->1 write where the macro lost it, because
       its DL came from a kit buffer far stronger than the write driver
     - S
     - cell_write drives DL through nosdl_wdrv with the column's DL load
       and prints a 0->1 write margin, with mean, sigma and goal rows
     - write1_margin rows at every corner with 30 samples, column_write
     - lowest mean 276.7 mV (sf), largest sigma 19.1 mV (fast), 200.3 mV at mean less 4 sigma (CI f3665e9, schematic cell)

A reset in write P1 or P2 turns the precharge on while WWL is still
falling, so the word being written is left undefined. This is accepted.
controller_bench asserts reset in each half of every phase of a read and of
a write and then reads back all 16 words. Only the word being written may
change, and the bench rewrites it before it goes on. It gave 0 failures over
18 resets (signoff sim in build/signoff/ctrl, and every CI run).

4 Review of the energy change
=============================

After the third stage, the plan gained the sense amplifier's form, a budget
of energy for each event of an access and a drawing budget of the column
periphery. That plan was read again in the same way, against the stage-3
model's parameters at typical. The findings are given in the following
table, numbered on from section 3, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 4 28 18 18

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - Result
   * - 26
     - The budget lines of the selected WWL and WSB and of PRE_N lay below
       the gates on them, 114 fF and 84 fF against 100 fF and 80 fF
     - M
     - Budgets of 135 fF and 90 fF, and the precharge restores a line
       within P3, so its PMOS are at minimum width
     - the model bench's per-event figures at typical, printed in every CI
       run, and the budget table of the datasheet (section 5)
     - WWL and WSB 105.0 fF, PRE_N 36.3 fF (model bench in CI f3665e9, extracted column). DL restored in P3 in 0.75 ns at slow, with the line back at its precharge level 1.99 ns after PRE_N falls at fs (column_write in build/signoff/cw_all)
   * - 27
     - The mean read and write left out the DOUT and DIN toggles, so both
       came to about 0.96 pJ, not 0.72 and 0.87 pJ
     - M
     - Budget lines for a DOUT toggle, a DIN toggle and the DL, and the
       model plays the published mix with every toggle and DL swing counted
     - stream_read_pj and stream_write_pj of the model bench at typical,
       beside the per-event figures
     - mean read 0.442 pJ and mean write 0.713 pJ, a DOUT toggle 13.1 fF, a DIN toggle 8.04 fF (budget 8 fF, failure notes section 8.5) and the DL 24.8 fF (model bench in CI f3665e9)
   * - 28
     - Latch NMOS near minimum size would leave the sense margin at 59 mV
       at four sigma, against 60 mV
     - S
     - The output latch's NMOS are 0.30 by 0.20 um (0.06 um2) each, and
       the deciding gate sets the trip point, not the latch
     - column_sense with 20 samples at every corner, sense distance goals
     - read-0 distance: lowest mean 547.7 mV (sf), largest sigma 7.54 mV (fast), 517.5 mV at mean less 4 sigma; read-1 distance: lowest mean 483.0 mV (slow), largest sigma 7.60 mV (fast), 452.6 mV (column_sense with 20 samples at every corner in CI f3665e9, extracted column)
   * - 29
     - A zero-switching amplifier that watched the clamped DL-side latch
       node would have 30 to 80 mV of read-1 distance before mismatch
     - S
     - The deciding gate's input is DL itself, against HI, and column_sense
       takes both sense distances on DL, from the trip point that a DC
       sweep of DL finds
     - column_sense at every corner with 20 samples, distances on DL
     - as row 28: at least 483.0 mV mean on either side of the trip point, with sigma at most 7.60 mV (CI f3665e9)
   * - 30
     - The plain form needs 14 fF a column to close its output stage, which
       leaves the mean read little room
     - M
     - The zero-switching form: a read of 0 moves only the SE foot, and
       the output latch is set or reset only when the data changes, so it
       holds DOUT from one read to the next
     - the model's read0_hold figure, dout_hold_write and column_read with
       DOUT probed through P0
     - a read of 0 switches 0.093 fF a column (model bench in CI f3665e9); DOUT rose by 1.16 mV at most through a write after a read of 0, at fast, against 100 mV (column_read in CI f3665e9, extracted column)


5 Review of the 64-word bank
============================

The plan of the bank (predecoders, a replica-timed sense enable, a 64-cell
data line and the bank's own rows and CPU budget) was read by one reviewer
with the stage-4 figures and the built cells, in the same way. The last
finding came from checking the fix of the first. The findings are given in
the following table, numbered on from section 4. The results come from
``signoff run signoff/bank.toml`` on commit de5415d (build/signoff/bank),
with the bank column extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 28 4 28 18 18

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - Result
   * - 31
     - RWLEN, WSEN and WWLEN along all 64 rows, about 90 fF each, would
       take the mean write to about 1.15 pJ, and an A[2:0] line along the
       whole bank passes the first decoder budget
     - S
     - The three enables are gated per group of eight rows by the group's
       A[5:3] line (nosdl_group), so an access switches one segment of
       each, with budget lines for the enables and an address change
     - the bank model's per-event figures and bank_energy_per_access at
       typical
     - energy per access 0.942 pJ, the mean write; address change 85.1 fF
       against 100 fF; RWLEN with its segment and RWL 76.5 fF and WSEN
       with WWLEN 102.9 fF, both over their 60 fF (failure notes, section
       9.4)
   * - 32
     - A replica that is never early costs 130 to 150 fF a read against a
       120 fF budget, a wordline cut saves at most 0.025 pJ, and the mean
       read budget lay below the plan's own sum
     - M
     - Replica budget of 150 fF with one replica cell and a lower-tripping
       detector, no wordline cut, and a mean read budget of 0.82 pJ
     - the bank model's replica event, bank_energy_per_access and the
       sampled distances at SE
     - replica 143.3 fF a read; mean read 0.870 pJ, over its budget
       (datasheet, section 9). The replica's own RWL is cut by DONE, as
       recorded in section 6
   * - 33
     - 100 samples of a whole extracted bank column and replica, a decoder
       check through 128 accesses on the whole bank and a whole-bank
       pattern would take the bank to at least 110 CPU-min
     - M
     - The decoder bench runs the decoder and row drivers alone, the
       sampled bench keeps whole only what a read moves and is held to the
       whole bank at each corner, and the whole bank runs at typical
     - the CPU time of each bench, and the goals bank_dl_se_error at every
       corner
     - bank_sense 14.3 CPU-min for 105 runs; the sampled bench's DL at SE
       lies 1.8 mV below to 12.0 mV above the whole bank's (limit 15 mV);
       the bank's benches about 58 CPU-min against 75 in the run on commit
       d5abfb3, after the whole-bank runs took about 90 and their clock
       became a digital oscillator (failure notes, section 9.9)
   * - 34
     - A detector on a line of its own keeps its trip while the data
       columns' trip falls with HI when the other columns read 1, so DONE
       comes early exactly then
     - S
     - The detector runs from HI, and the sampled bench reads the weak
       column's 1 together with fifteen other 1s
     - bank read-1 distance at SE, 20 samples at every corner, and every
       sample at sf
     - read-1 distance 359.4 mV mean (sf), 65.5 mV sigma (sf), 97.2 mV at
       the worst mean less 4 sigma; lowest sample 186.0 mV at sf
   * - 35
     - With WSEN gated by the group line, a decode that settles in the
       macro's 3 ns lets the old row's WSB dip when WSEN rises
     - S
     - Predecoders and group gates settle within 2 ns at slow, and the
       decoder bench times them
     - bank_decoder at slow and fast, and bank_wsb_dip in bank_pattern
     - 0 faults at slow and fast, settled 1.00 ns after the address at
       slow; largest WSB dip 6.3 mV at typical

The read-0 droop is budgeted until SEW falls, 20 mV at fast. The model
gives 19.8 mV at fast with 63 cells holding 1 (build/signoff/bm6_fast,
commit de5415d). The WWLEN segments keep a row's WWL at the macro's load.

6 Review of the bank as built
=============================

While the bank was built, its read sequence and replica changed from the
plan. With AW = 6, RWLEN falls at the clock edge in the middle of P2, so
that every wordline is down before the P3 precharge. The replica RWL comes
from a copy of the group-7 path at 0.196 of its devices and loads, and
DONE_N takes the place of its row select, so the replica RWL falls once
DONE is set. RDL has a second precharge device. The precharge line turns
on only once the write drivers' enable is back high, and the enable turns
on only once the precharge line is off. These changes were read by a
reviewer who had no part in them, with the specification, the plan and a
description of the changes. The finding is given in the following table,
numbered on from section 5.

.. list-table::
   :header-rows: 1
   :widths: 4 28 4 28 18 18

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
     - Result
   * - 36
     - As described to the reviewer, the precharge buffer was a NOR of
       PRE_N and WDEN_N itself, so the line would be PRE_N or WDEN_N and
       the precharge would never turn on, and a skew at the end of a write
       would make an odd loop that rings
     - S
     - None needed in the circuit, whose NOR takes the inverse of WDEN_N:
       the line is PRE_N or (WDEN and the line), which holds its state
       through a skew. The description was wrong. A bench of the two line
       buffers with the loads of 16 columns and the replica was added
     - bank_handshake at every corner, a read and three writes with PRE_N
       and WDEN skewed 0.5 ns both ways
     - the drivers turn on at least 0.19 ns after the precharge line is
       off, and the precharge on at least 0.19 ns after the drivers are
       off (fast), with no extra edge at any corner (build/signoff/
       handshake, commit 97a241e); 0 bit errors in bank_pattern

The reviewer found no failing case in the other changes. Two margins that
the review worked by hand were measured. At slow, RWL of row 63 falls
1.56 ns before the precharge line turns on (build/signoff/bank_wave). The
scaled replica path crosses half the supply between 7.8 ps ahead of and
23.6 ps behind a full-size copy over the five corners (replica_rwl in
build/signoff/bank), about 5 mV of DL at the worst.
