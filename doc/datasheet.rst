.. ===========================================================================
.. datasheet.rst    nosdl macro datasheet
.. ===========================================================================

=================================================
nosdl 16-word by 16-bit zero-sensitive SRAM macro
=================================================

1 Description
=============

nosdl is a 16-word by 16-bit SRAM macro on IHP SG13G2, built from sg13_lv
devices at 1.2 V for the instruction memory of a low-power microcontroller.
Every access reads or writes one whole word, so there is no column
multiplexer. Each column has a single data line (DL) that the read and the
write port of its 16 zero-sensitive 7T cells share. A stored 0 keeps the read
stack off, so reading it leaves DL at its precharge level. A stored 1
discharges DL, which is precharged again in the same access.

The macro is driven by an access controller in SystemVerilog, which runs
every access as four 5 ns phases on a 200 MHz clock. A 64-word bank of the
same cell, with a replica-timed sense enable, is described in section 9.
The main figures of the macro are given in the following table, each at
its worst corner.

===========================  ===================================  =============================
Item                         Value                                Netlist or basis
===========================  ===================================  =============================
Organisation                 16 words of 16 bits, one word a row
Supply and temperature       1.08 to 1.32 V, -40 to 85 C
Access cycle                 20 ns, read or write
Access time, RWL to DOUT     5.37 ns at slow (at most 7 ns)       extracted column
Read SNM, goal of section 6  112.3 mV (at least 80 mV)            cell schematic
Energy per access            0.728 pJ at typical (at most 1 pJ)   model, extracted column
All-0 over all-1 read        15.6% at typical (at most 60%)       extracted column
Column                       6.10 um by 89.51 um, 546.0 um2       layout
Macro                        about 11,300 um2                     estimate, periphery not drawn
===========================  ===================================  =============================

.. code-block:: text

     req we addr[3:0] wdata[15:0]        clk (200 MHz)  rst_n
              |                               |
     +--------v-------------------------------v----------------+
     | nosdl_ctrl              SystemVerilog, d_cosim in ngspice |
     +--+------+------+------+------+------+------+---------+---+
        A[3:0] PRE_N  RWLEN  SE     WSEN   WWLEN  WDEN   DIN[15:0]
        |      |      |      |      |      |      |      |
     +--v------v------v------v------v------v------v------v----+
     | nosdl_macro                                  VDD VDDA  |
     |  6 line buffers        16 x nosdl_column               |
     |  nosdl_addrbuf x 4     +----------------------------+  |
     |  nosdl_rowdrv x 16 --->| 16 x nosdl_cell   (DL)     |  |
     |  nosdl_datainv x 16    | nosdl_precharge   DL, HI   |  |
     |   RWL WWL WSB a row    | nosdl_sense  <--- HI line  |  |
     |                        | nosdl_wdrv   <--- DINB     |  |
     |                        +-------------+--------------+  |
     +--------------------------------------|-----------------+
                                            DOUT[15:0]

The blocks of the macro are listed in the following table.

===============  =====================  ====================================================
Block            Subcircuit             Function
===============  =====================  ====================================================
Cell             nosdl_cell             7T zero-sensitive cell, stores 1 with node A high
Row driver       nosdl_rowdrv           NAND4 row select, RWL, WWL and WSB drivers
Address buffer   nosdl_addrbuf          true and complement of one address bit
Row enable       nosdl_ctrlbuf          buffer of RWLEN, WSEN and WWLEN along the rows
PRE_N buffer     nosdl_ctrlbuf_columns  buffer of PRE_N across the columns
SE buffer        nosdl_ctrlbuf_strong   buffer of SE across the columns
WDEN buffer      nosdl_ctrlbuf_wden     NAND of WDEN and PRE_N, the drivers' enable WDEN_N
Data input       nosdl_datainv          one inverter on each DIN bit (DL = NOT data)
Precharge        nosdl_precharge        one PMOS from VDDA to DL or HI
Sense amplifier  nosdl_sense            zero-switching deciding gate on DL against HI,
                                        held output latch
Write driver     nosdl_wdrv             inverter pair, second stage tri-stated, pull-down
                                        gated by a NOR of WDEN_N and DINB
Column           nosdl_column           16 cells, precharge, sense amplifier, write driver
Controller       nosdl_ctrl             phase sequencer and input registers
===============  =====================  ====================================================

The macro's figures in this datasheet come from the CI run on commit
f3665e9 (CI f3665e9) unless another run is named, and only those of
sections 5 and 9 that say so come from the model. Every bench that uses the
column simulates it as extracted from its layout (capacitance only), with the
other blocks as schematics carrying junction areas and estimated wire loads.
The cell benches simulate the cell's schematic alone.

2 Pins
======

2.1 Macro
---------

The pins of the macro are given in the following table. Every control input
enters through the macro's own buffer.

==============  =========  ==========================================================
Pin             Direction  Description
==============  =========  ==========================================================
A[3:0]          in         row address, stable from the start of P0 to the end of P3
PRE_N           in         DL and HI precharge, active low
RWLEN           in         read wordline enable
SE              in         sense enable
WSEN            in         write select, turns off the tail of the addressed row
WWLEN           in         write wordline enable
WDEN            in         write driver enable
DIN[15:0]       in         write data
DOUT[15:0]      out        read data, held until the next read resolves, one kit gate load
VDD             supply     periphery, 1.2 V
VDDA            supply     cells and precharge, 1.2 V, tied to VDD by the user
VSS             supply     ground
==============  =========  ==========================================================

2.2 Controller
--------------

The pins of the controller are given in the following table. Its outputs
carry the names of the macro pins that they drive.

==============  =========  ==========================================================
Pin             Direction  Description
==============  =========  ==========================================================
clk             in         200 MHz clock, one phase a cycle
rst_n           in         reset, active low, drops every enable at once
req             in         access request, taken while idle or at the end of P3
we              in         1 for a write, taken with req
addr[3:0]       in         word address, registered with req
wdata[15:0]     in         write data, registered with a write request
A[3:0]          out        registered address
PRE_N ... WDEN  out        phase outputs of section 3 (PRE_N, RWLEN, SE, WSEN, WWLEN, WDEN)
DIN[15:0]       out        registered write data, changed by writes only
==============  =========  ==========================================================

Reset clears A and DIN at the clock edge after the enables drop, so no
wordline can rise on the address change. DOUT does not pass through the
controller.

3 Access sequence and timing
============================

An access takes four phases of 5 ns (P0 to P3), and accesses can follow each
other with no idle phase. The controller outputs in each phase are given in
the following table. A 1 is the asserted level, PRE_N is asserted low, and
"from mid" means from the falling clock edge in the middle of the phase.

========  ========  ========  ========  ========  ========  ========  ========  ========  ====
Signal    Read P0   Read P1   Read P2   Read P3   Write P0  Write P1  Write P2  Write P3  Idle
========  ========  ========  ========  ========  ========  ========  ========  ========  ====
PRE_N     0         1         1         0         1         1         1         0         0
RWLEN     0         1         0         0         0         0         0         0         0
SE        0         0         1         0         0         0         0         0         0
WSEN      0         0         0         0         from mid  1         1         1         0
WDEN      0         0         0         0         1         1         1         0         0
WWLEN     0         0         0         0         0         1         1         0         0
========  ========  ========  ========  ========  ========  ========  ========  ========  ====

A read precharges DL and HI in P0, lets DL float under the read wordline
(RWL) in P1 and strobes the sense amplifier with SE in P2. The output latch
takes the new data while SE is high and holds DOUT from its fall to the next
read, so DOUT changes only when the data does. A write drives DL from P0 with
no precharge, turns off the tail of the addressed row from the middle of P0,
raises the write wordline (WWL) over P1 and P2 and keeps the tail off through
P3. Both kinds of access precharge in P3, so every access starts and ends with
DL and HI high.

The access time runs from RWL at 50% to DOUT at 50%. The events of a read at
typical are given in the following table, from the read waveform run
(``signoff sim doc/plots.toml read_waveform --corner typical,slow,fast
--samples 0 -j 3 --out build/signoff/ds_read`` on commit f3665e9, extracted
column in the whole macro, driven by the controller in d_cosim).

=========================================  ==============  ==============
Event, from RWL at 50%                     Read of 0       Read of 1
=========================================  ==============  ==============
RWL at 50%, after the clock edge of P1     1.57 ns         1.57 ns
DL at 50%                                  stays high      0.29 ns
SE at 50% at its buffer                    4.85 ns         4.84 ns
RWL fall at 50%                            5.11 ns         5.11 ns
DOUT at 50%                                5.21 ns         5.04 ns
SE fall at 50%                             9.87 ns         9.87 ns
=========================================  ==============  ==============

.. figure:: read_waveform.png

   Read of 0 and read of 1 of word 0, bit 0, at slow and at fast, aligned on
   the RWL rise: the control lines, the lines that the deciding gate watches
   with its decision x and xb, and the output latch q and qb with DOUT. In
   a read of 0 no node of the column switches but the SE gate: HI, shared by
   the 16 columns, droops by the charge that the deciding gates of the
   columns reading 1 draw, and SE picks up a bump of about 0.2 V at the RWL
   rise, below the threshold of the foot. Extracted column in the whole
   macro, run read_waveform in build/signoff/ds_read (signoff sim on commit
   f3665e9).

The drawn column's own configuration holds two links of this chain on the
extracted column alone, with RWL and SE from kit buffers in the bench. At
slow, DL of a read 1 falls to 50% 0.36 ns after RWL and DOUT follows SE by
0.47 ns, against that configuration's own limits of 1.5 ns and 1.0 ns.

A reset in write P1 or P2 turns the precharge on while WWL is still falling,
so the word being written is left undefined.

4 Access time per corner
========================

The access time at each corner is given in the following table, from
column_read on the extracted column in the whole macro. The bench reads a 0,
writes a 1 and reads it back in word 0, so DOUT0 falls in the first read and
rises in the second, and the access time is the slower of the two. The
specification's limit is 7 ns at slow on the extracted column, and the row is
met at every corner.

=========  ===========  ===========  ===========  =================
Corner     Read of 0    Read of 1    Access time  SE after RWL
=========  ===========  ===========  ===========  =================
typical    5.21 ns      5.04 ns      5.21 ns      4.84 ns
slow       5.37 ns      5.11 ns      5.37 ns      4.71 ns
fast       5.13 ns      5.02 ns      5.13 ns      4.90 ns
sf         5.27 ns      5.10 ns      5.27 ns      4.79 ns
fs         5.28 ns      5.04 ns      5.28 ns      4.81 ns
=========  ===========  ===========  ===========  =================

The access time is set by the controller's strobe in P2: SE reaches the
columns 4.7 to 4.9 ns after RWL, and DOUT follows it by 0.1 to 0.7 ns. RWL
reaches 50% 1.4 to 1.9 ns after the clock edge that starts P1 (read waveform
run above), so DOUT is valid 11.5 to 12.3 ns after the start of the access,
within its 20 ns.

5 Energy
========

The read energies of an all-0 and an all-1 word are measured on the whole
macro's transistors by macro_energy, each as the second of two identical
reads. Every other energy comes from the model at the same corner. The model
counts the charge that each event of an access draws from VDD and VDDA,
with parameters from its own column, periphery, decoder and leakage benches
(extracted column, schematic periphery). Its column bench drives PRE_N, SE
and WDEN_N through the macro's own line buffers, whose edges set how long
the precharge overlaps the write drivers (failure notes, section 6.3). The
model and macro_energy were run by ``signoff sim signoff/nosdl.toml`` in
build/signoff/doc_macro at typical and the model in
build/signoff/doc_macro_fast at fast, both on commit 2b51438, whose macro
circuits are those of CI f3665e9. The energies are given in the following
table. The write energies are for a whole word of one transition with DIN
unchanged.

================================  ==========  ==========  ==============================
Access                            typical     fast        Source
================================  ==========  ==========  ==============================
Read, all-0 word                  0.184 pJ                macro_energy, doc_macro
Read, all-1 word                  1.179 pJ                macro_energy, doc_macro
Read, all-0 word                  0.185 pJ    0.274 pJ    model
Read, all-1 word                  1.109 pJ    1.463 pJ    model
Write, 0->0                       0.403 pJ    0.544 pJ    model
Write, 0->1                       1.857 pJ    2.413 pJ    model
Write, 1->0                       0.706 pJ    0.930 pJ    model
Write, 1->1                       1.503 pJ    1.957 pJ    model
Mean read, published mix          0.447 pJ    0.607 pJ    model
Mean write, published mix         0.728 pJ    0.956 pJ    model
================================  ==========  ==========  ==============================

The published mix is that of an instruction cache (Value-Conscious Cache:
Simple Technique for Reducing Cache Access Power, section 5.1, Table 3).
The model plays a seeded stream of 10,000 reads and 10,000 writes whose bits
follow it, and the energy per access is the larger of the mean read and the
mean write, so that it holds for any mix of the two. The energy rows of the
specification are given in the following table.

==========================================  =========  ==============  ================================================================
Row                                         Limit      Figure          Status
==========================================  =========  ==============  ================================================================
All-0 read over all-1 read (transistors)    60%        15.6%           met
Energy per access (model, typical)          1 pJ       0.728 pJ        met
0->0 over 0->1 write, one column (stretch)  20%        5.34% (fast)    met for one column, missed for a whole word (21.7%, model, typical)
==========================================  =========  ==============  ================================================================

The ratio of reads is macro_energy's and the energy per access the model's,
both in build/signoff/doc_macro; the write ratio is column_write's in CI
f3665e9, whose column is unchanged. The ratio for a whole word is that of
the model's 0->0 and 0->1 word writes in the first table of this section,
because a word write drives its row's WWL and WSB and the write enable lines
whatever its data.

The energy of each event of an access is given in the following table, as
the model's parameter benches measure it at typical (build/signoff/doc_macro): the
charge drawn from VDD and VDDA over the supply, in fF (an event of C costs
C x 1.44 V^2 at 1.2 V). The budget is that of the plan for this design
(architecture, section 4), and the stage-3 figures are the plan's, from the
same benches on the design before.

=================================================  ==========  ==========  ==========
Event                                              Stage 3     Budget      Now
=================================================  ==========  ==========  ==========
Column, read 0 with DOUT unchanged, a column       99.3 fF     10 fF       0.10 fF
SE line with 16 sense amplifiers and its buffer    471 fF      80 fF       43.3 fF
PRE_N line, read or write                          134 fF      90 fF       35.8 fF
RWLEN line and the selected RWL                    62 fF       50 fF       47.6 fF
DOUT toggle, added to a read, a column             30.7 fF     15 fF       14.2 fF
Column, write 0->0 with DIN unchanged, a column    21.2 fF     4 fF        0.67 fF
WDEN line with 16 write drivers                    162 fF      30 fF       82.7 fF
WSEN and WWLEN lines                               55 fF       50 fF       46.5 fF
Selected WWL and WSB                               133 fF      135 fF      104.5 fF
DIN toggle, a bit                                  10.8 fF     8 fF        8.15 fF
Address line and decoder, a bit changed            16.9 fF     17 fF       16.9 fF
DL with the sense amplifier's DL-side node         61.6 fF     45 fF       24.8 fF
=================================================  ==========  ==========  ==========

Two lines leave their budgets. The write drivers' enable is made once in
the WDEN line buffer, as a NAND of WDEN and PRE_N, rather than in each
column, so the WDEN_N line carries the three enable gates of 16 drivers and
its wire down to both rows of the driver, while a column's write of 0->0
falls to 0.66 fF. The line and 16 such writes come to 93 fF, against 94 fF
for the two budget lines together. DINB also reaches both rows of the driver,
and a DIN toggle is 1.9% over its budget. The failure notes give both
(section 8.5). A read of 0 switches no node of the sense amplifier: its
deciding gate runs from HI, which the same precharge holds at DL's level, so
only the SE gate of the foot and the leakage of a read of 0 remain.

.. figure:: energy_zeros.png

   Mean read and mean write energy against the share of 0 bits in every
   word read, stored and written, from the model's parameters at typical
   (build/signoff/doc_macro).

The model is held to the transistors on two patterns at typical, as given in
the following table. The 64-access checkerboard is the specification's
comparison, and the mixed pattern alternates writes and reads over random
words and data. The model's figures are those of build/signoff/doc_macro,
and the macro's circuits are unchanged since CI f3665e9.

========================  ===========  ===========  ======  ======  ==========================
Pattern                   Model        Transistors  Error   Limit   Transistor run
========================  ===========  ===========  ======  ======  ==========================
64-access checkerboard    78.12 pJ     79.27 pJ     1.5%    10%     macro_pattern, CI f3665e9
8-access mixed            8.07 pJ      8.23 pJ      2.0%    10%     macro_mixed, doc_macro
========================  ===========  ===========  ======  ======  ==========================

The model also gives the droop of a read-0 DL over P1 with the 15 other
cells holding 1, from the leakage of one cell holding 1 into a precharged DL
(0.015 nA at typical, 2.12 nA at fast) and the DL capacitance with the
sense amplifier's DL-side node (24.8 fF and 25.9 fF). The droop is 0.045 mV
at typical and 6.12 mV at fast, small beside the read-0 distance of the
deciding gate, 585 mV or more at every corner (section 6).

6 Margins
=========

Every margin is simulated over mismatch with fixed seeds, 30 samples a corner
for the cell and 20 for the column. The specification holds the lowest mean
over the corners, less four times the largest sigma, to its limit. The
margins are defined as follows.

- Read SNM is the side of the largest square between the butterfly curves of
  inverter A and the read-loaded inverter B, the smaller lobe.
- The 1->0 and 0->1 write margins are VDD less the lowest WWL level at which
  the write succeeds, with DL driven through the write driver and the tail
  off as in the macro's write.
- The sense margin is the smaller distance from the trip point of the
  deciding gate, found by a DC sweep of DL against HI, to DL itself at
  strobe, on a read of 0 with the 15 other cells holding 1 and on a read of
  1. The other 15 columns on HI are schematic stand-ins without the
  extracted wiring, so HI falls less at the strobe than in the whole macro,
  and the read-1 distances and sense margin given here are higher than the
  whole macro's.
- The read-0 distance is DL's level on a read of 0 less the trip point, and
  the read-1 distance is the trip point less DL's level on a read of 1.

The mean, sigma and mean less 4 sigma at each corner are given in the
following table, in mV.

+-----------------+-------------------+---------+-------+-------+-------+-------+
| Margin          | Statistic         | typical | slow  | fast  | sf    | fs    |
+=================+===================+=========+=======+=======+=======+=======+
| Read SNM        | mean              | 224.5   | 260.0 | 177.1 | 250.9 | 151.2 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 7.84    | 9.71  | 7.53  | 9.61  | 7.86  |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 193.1   | 221.2 | 147.0 | 212.5 | 119.8 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| 1->0 write      | mean              | 471.7   | 179.9 | 803.0 | 222.2 | 527.0 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 15.69   | 15.90 | 15.31 | 16.00 | 14.76 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 408.9   | 116.3 | 741.8 | 158.2 | 468.0 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| 0->1 write      | mean              | 445.4   | 280.2 | 594.4 | 276.7 | 463.6 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 18.18   | 18.52 | 19.12 | 18.75 | 17.92 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 372.6   | 206.1 | 517.9 | 201.7 | 392.0 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| Sense margin    | mean              | 581.5   | 483.0 | 600.2 | 528.8 | 488.2 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 7.01    | 6.40  | 7.54  | 6.62  | 6.74  |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 553.5   | 457.4 | 570.1 | 502.3 | 461.2 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| Read-0 distance | mean              | 613.4   | 594.2 | 600.2 | 547.7 | 585.1 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 7.06    | 6.66  | 7.54  | 6.78  | 6.87  |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 585.2   | 567.5 | 570.1 | 520.5 | 557.6 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| Read-1 distance | mean              | 581.5   | 483.0 | 703.2 | 528.9 | 488.2 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 7.01    | 6.40  | 7.60  | 6.77  | 6.74  |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 553.5   | 457.4 | 672.8 | 501.8 | 461.2 |
+-----------------+-------------------+---------+-------+-------+-------+-------+

The figures held to the limits are given in the following table, in mV.
The goal is the lowest mean less four times the largest sigma, and every
goal is met. The 0->1 write margin and the two sense distances are rows of
the project's own configuration, with the limits of the specification's 1->0
write margin and sense margin.

===============  ============  ==============  =====  =====  ===============================
Margin           Lowest mean   Largest sigma   Goal   Limit  Netlist
===============  ============  ==============  =====  =====  ===============================
Read SNM         151.2 (fs)    9.71 (slow)     112.3  80     cell schematic
1->0 write       179.9 (slow)  16.00 (sf)      115.9  100    cell schematic with write driver
0->1 write       276.7 (sf)    19.12 (fast)    200.3  100    cell schematic with write driver
Sense margin     483.0 (slow)  7.54 (fast)     452.8  60     extracted column
Read-0 distance  547.7 (sf)    7.54 (fast)     517.5  60     extracted column
Read-1 distance  483.0 (slow)  7.60 (fast)     452.6  60     extracted column
===============  ============  ==============  =====  =====  ===============================

.. figure:: snm_butterfly.png

   Butterfly curves of the 30 samples at fs, the corner of the lowest mean
   read SNM, with the largest squares of the lowest sample marked. Cell
   schematic, cell_snm, CI f3665e9.

.. figure:: write_margins.png

   1->0 write margin at slow and 0->1 write margin at sf, the corners of the
   lowest means, over 30 samples each, with the limit. Cell schematic with the
   write driver, cell_write, CI f3665e9.

7 Leakage and other rows
========================

The other rows of the specification and of the project's configuration are
given in the following table, with the worst corner. The array leakage misses
its stretch row, which is printed and gates nothing. The leakage of a cell
holding 1 is mostly the off current of its long N1.

+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Row                                                | Limit  | Figure            | Netlist                       | Status          |
+====================================================+========+===================+===============================+=================+
| 64-access pattern, bit errors of 512 bits          | 0      | 0 at every corner | extracted column, whole macro | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Array leakage, all cells holding 1, VDDA (stretch) | 0.5 uA | 3.25 uA at fast   | extracted column, whole macro | unmet (stretch) |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Periphery idle current, VDD, same run              | none   | 0.61 uA at fast   | extracted column, whole macro | printed         |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| DOUT held through a write after a read of 0        | 100 mV | 1.16 mV at fast   | extracted column, whole macro | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| WSB dip outside a row's own writes                 | 50 mV  | 19.08 mV at slow  | row driver schematic          | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Controller edges off the phase table by 0.1 ns     | 0      | 0 at every corner | controller in d_cosim         | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| N+ beyond 20 um of a substrate tie (LU.b)          | 0      | 0                 | drawn column                  | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Spacing beside wide metal                          | 0      | 0                 | drawn column                  | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Wiring of a sense amplifier inner net              | 3 fF   | 2.72 fF           | drawn column                  | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+

The held DOUT rose by 0.62 to 1.16 mV over the corners: the output latch is
closed before the passes reconnect at the fall of SE. WSB dipped by 0.007 to
19.08 mV, most at slow (19.08 mV) and fs (14.09 mV), each dip about 18.4 ns
into an access. Stage 3 gave 0.041 mV at most, before the row drivers were
made lighter in the energy rework. The dip stays below its limit of 50 mV,
and every pattern run gave 0 bit errors. The
sense amplifier's inner nets (x, xb, xx, q, qb and the foot) carry at most
2.72 fF of extracted wiring (sense_wiring, on the drawn column).

The controller is checked in Icarus by a self-checking testbench around a
behavioural macro that stores a word only when the write phases come in
order, and by a reset test that fails on any unknown output from the first
clock edge after reset. It is also taken through the kit's stock OpenROAD
flow at a 5 ns clock with both edges in use, timed at the slow and fast
corners of the standard cells with a 5% derate. Its rows are given in the
following table, from CI f3665e9 (controller_bench, controller_reset and
controller_flow).

==========================================  ======  ==========================
Row                                         Limit   Figure
==========================================  ======  ==========================
Failed checks, self-checking testbench      0       0 (885 accesses, 18 resets)
Unknown outputs after reset                 0       0 (165 checks)
Worst setup slack                           >= 0    0.399 ns at slow
Worst hold slack                            >= 0    0.120 ns at fast
Violations after routing                    0       0
==========================================  ======  ==========================

The reset of A and DIN is synchronous, so that a wordline enable still
falling through its buffer never meets a changing row address. They are
therefore unknown until the first clock edge after reset, and the reset test
starts there.

8 Area
======

The column is drawn with the kit's PCells under ordinary logic rules, and it
is the macro's only block with a layout. The results of its sign-off are
given in the following table (column configuration, CI f3665e9). Before the energy
rework the column was 6.10 um by 156.98 um (957.6 um2) with 245.1 fF of
extracted wiring.

=========================  ================================================
Item                       Value
=========================  ================================================
Outline                    6.10 um by 89.51 um, 546.0 um2
Cell row pitch             4.4 um, 16 rows in 70.4 um
Periphery                  19.1 um tall, seven device rows, 6 Metal4 lanes
Devices                    138 transistors and one MIM capacitor (HI load)
DRC                        no violation
LVS                        139 devices and 57 ports match
Extracted wiring           131.4 fF, capacitance only
=========================  ================================================

.. figure:: column_layout.png

   The drawn column upright, with the periphery enlarged and each of its
   rows labelled. Layout of build/layout/nosdl_column.gds, made by ``make``
   on commit 97a241e, which holds the same shapes as that of commit
   f3665e9.

The periphery outside the columns is not drawn, so the macro's area is an
estimate. It holds 564 transistors: 16 row drivers of 30, 4 address buffers
of 6, 6 line buffers with 28 in all and 16 data inverters of 2. The column's
precharge, write driver and sense amplifier rows, with their track channels
and the HI load over them, take the 19.11 um of the column below the array,
116.6 um2 for 26 transistors, or 4.48 um2 a transistor. The periphery is
estimated at that density. The estimate is given in the following table.

=================================  ==============
Part                               Area
=================================  ==============
16 columns, 16 x 546.0 um2         8,736 um2
Periphery, 564 x 4.48 um2          2,529 um2
Macro                              11,265 um2
=================================  ==============

At the whole column's average of 3.96 um2 a transistor, the periphery would
take 2,231 um2 and the macro 10,967 um2. The column is drawn on a 5.6 um
pitch with its rails and its HI, PRE_N, SE and WDEN_N lines running to both
edges, so that columns can abut. A row of 16 would then be 90.1 um wide
rather than 97.6 um, but no such row has been drawn or checked. The
controller is logic, placed outside the macro. Its routed block takes
3,571 um2 of standard cells in the OpenROAD run of CI f3665e9, which the
macro estimate does not include.

9 Bank
======

The bank holds 64 words of 16 bits in 16 bank columns of 64 cells each
(nosdl_column64), with a replica column that times the sense enable. Its
ports are those of the macro, with A[5:0] in place of A[3:0] and the sense
window SEW in place of SE. A[5:3] selects one of eight groups of eight
rows, and the read, write and write-select enables reach only that group's
segments. The controller runs with AW = 6 and keeps the macro's phases and
write sequence. Its read outputs are given in the following table.

========  ========  ==================  ==================  ========
Signal    Read P0   Read P1             Read P2             Read P3
========  ========  ==================  ==================  ========
PRE_N     0         1                   1                   0
RWLEN     0         1                   1 until mid         0
SEW       0         1                   1                   0
========  ========  ==================  ==================  ========

RWLEN falls at the falling clock edge in the middle of P2, so that every
wordline is down before the P3 precharge (failure notes, section 9.6). The
row's RWL and the replica RWL rise together. The replica line RDL falls
through one replica cell, and a detector on HI, sized to trip lower than
the deciding gate, sets DONE, which holds until the precharge. SE is DONE
and SEW. DONE also turns off the replica RWL, so RDL stops falling once its
work is done.

9.1 Results
-----------

The bank's rows are given in the following table. They come from
``signoff run signoff/bank.toml`` on commit d5abfb3 (build/signoff/bank),
which ended SIGNOFF PASS, with the bank column extracted and the other
blocks as schematics. Distances are the lowest mean over the corners and
the largest sigma, from 20 samples a corner.

==========================================  ============  ========================================
Row                                         Limit         Figure
==========================================  ============  ========================================
Pattern bit errors, typical                 0             0 of 192 read bits
Decoder faults, slow and fast               0             0 at both
Decoder settled after the address, slow     2 ns          1.00 ns
Read-1 distance at SE, mean less 4 sigma    60 mV         359.4 mV (sf), 65.5 mV (sf), 97.2 mV
Read-1 distance, every sample at sf         60 mV         186.0 mV, the lowest of 20
Read-0 distance at SE, mean less 4 sigma    60 mV         534.6 mV (sf), 7.96 mV (fast), 502.7 mV
Access time, slow                           5 ns          3.26 ns
All-0 over all-1 read energy, typical       60%           14.6% (0.363 pJ over 2.488 pJ)
Energy per access, model, typical           1 pJ          0.942 pJ, the mean write
Model against the pattern, typical          10%           1.0% (32.90 pJ against 33.23 pJ)
WSB dip outside a row's own writes          50 mV         6.3 mV
Precharge and driver handover gap           0 ns          0.19 ns (fast)
Controller with AW = 6                      0 failures    0 in the testbench and the reset test
Controller slack, 5% derate                 0 ns          0.429 ns setup, 0.116 ns hold
==========================================  ============  ========================================

The sampled bench that gives the distances keeps of the bank only what a
read moves, each idle cell as its two access devices on its stored node
and the rest of each line as a capacitor from the extracted bank column.
It is held to the whole bank without mismatch at each corner by the DL
level at SE of a read of 1, to within 15 mV, a quarter of the distances'
limit. The read timing of the whole bank and the sampled bench's
comparison are given in the following table. The whole bank's DL at SE
moved by -6.1 to +5.7 mV over the corners when only the bench's clock
source changed (failure notes, section 9.9), so part of the 15 mV is the
runs' own numerical spread.

=========  ===========  ===========  ===========  ==========  ==========
Corner     RWL to SE    Read of 0    Read of 1    DL at SE    Sampled
=========  ===========  ===========  ===========  ==========  ==========
typical    1.68 ns      2.04 ns      1.89 ns      57.9 mV     63.0 mV
slow       2.61 ns      3.26 ns      3.00 ns      41.6 mV     49.5 mV
fast       1.34 ns      1.58 ns      1.47 ns      79.8 mV     78.1 mV
sf         2.07 ns      2.56 ns      2.38 ns      72.1 mV     84.1 mV
fs         2.17 ns      2.64 ns      2.43 ns      29.6 mV     33.6 mV
=========  ===========  ===========  ===========  ==========  ==========

The whole bank reads FFFE from row 63, the row that reads last, so bit 0
reads 0 and bits 1 to 15 read 1, and DL at SE is that of bit 1. The sampled
bench reads 1 in all 16 columns, so its HI droops a little more and its
trip point is lower. The read distances at SE per corner are given in the
following table, mean, sigma and mean less 4 sigma in mV.

=========  =========================  =========================
Corner     Read of 1                  Read of 0
=========  =========================  =========================
typical    424.7, 36.5, 278.7         593.0, 7.05, 564.8
slow       361.8, 58.6, 127.4         577.3, 6.66, 550.6
fast       477.7, 26.0, 373.5         578.5, 7.96, 546.6
sf         359.4, 65.5, 97.2          534.6, 6.78, 507.5
fs         370.4, 24.0, 274.2         561.9, 6.94, 534.2
=========  =========================  =========================

The read-1 distance spreads most at sf and slow, the two corners with slow
NMOS at 1.08 V and -40 C. The plan's
timing budgets at slow are given in the following table, from the same
runs. The sampled figures are the worst of 20 samples.

=============================================  ==========  ==========================
Item                                           Budget      Figure
=============================================  ==========  ==========================
Decoder settled after the address              2 ns        1.00 ns
DL of a read 1 60 mV past the trip, from RWL   3 ns        1.51 ns, 1.77 ns sampled
SE from RWL                                    3.5 ns      2.61 ns, 3.09 ns sampled
Access time                                    4.5 ns      3.26 ns, 3.46 ns sampled
DL within 10 mV of VDDA by the end of P3       5 ns        5.5 mV, 10.1 mV sampled
RDL within 10 mV of VDDA by the end of P3      5 ns        0.02 mV, 0.03 mV sampled
Read-0 droop until SEW falls, fast (model)     20 mV       19.8 mV
=============================================  ==========  ==========================

One of the 20 samples at slow leaves DL 10.1 mV short of the supply at the
end of P3, 0.1 mV past the plan's budget. The next read's P0 precharges it
further, and the read-0 distance at slow keeps 550.6 mV at mean less 4
sigma.

.. figure:: bank_waveform.png

   A read of FFFE from row 63 at slow and at fast, aligned on the RWL
   rise: the row's RWL with the replica RWL, DONE_N, SE and the precharge
   line, then DL of bit 1 (a read of 1), DL of bit 0, RDL and HI, and the
   outputs. The replica RWL falls as soon as DONE is set. Whole bank with
   its controller, run bank_waveform in build/signoff/bank_wave (signoff
   sim on commit d5abfb3).

9.2 Energy
----------

The bank's energies come from its model at typical and fast, run by
``signoff sim signoff/bank.toml bank_model`` on commit de5415d in
build/signoff/bm6 and build/signoff/bm6_fast, with the bank column
extracted. The model takes the bank column's charges from its own column
bench and the decoder, replica and line buffers' charges from its own
periphery bench, and plays the published mix as the macro's model does.
The energies are given in the following table.

================================  ==========  ==========
Access                            typical     fast
================================  ==========  ==========
Read, all-0 word                  0.347 pJ    0.626 pJ
Read, all-1 word                  2.438 pJ    3.273 pJ
Write, 0->0                       0.362 pJ    0.629 pJ
Write, 0->1                       2.802 pJ    3.772 pJ
Write, 1->0                       0.664 pJ    1.014 pJ
Write, 1->1                       2.454 pJ    3.326 pJ
Mean read, published mix          0.870 pJ    1.282 pJ
Mean write, published mix         0.942 pJ    1.365 pJ
================================  ==========  ==========

The whole bank on transistors takes 0.363 pJ for an all-0 read and
2.488 pJ for an all-1 read at typical (bank_pattern in build/signoff/bank,
commit d5abfb3).
The energy of each event of the bank's budget is given in the following
table, as the charge drawn from VDD and VDDA over the supply.

==========================================================  ==========  ==========  ==========
Event                                                       Budget      typical     fast
==========================================================  ==========  ==========  ==========
Replica on a read, with the SE line                         150 fF      143.3 fF    161.1 fF
Address change over the mix                                 100 fF      85.1 fF     88.1 fF
RWLEN with one group segment and the selected RWL           60 fF       76.5 fF     88.2 fF
WSEN and WWLEN with one group segment each                  60 fF       102.9 fF    106.6 fF
WDEN_N line with 16 write drivers                           30 fF       38.3 fF     39.3 fF
DL of a bank column with the sense amplifier's DL-side      100 fF      65.2 fF     67.4 fF
==========================================================  ==========  ==========  ==========

Three events leave their budgets. Each enable segment runs from the
control block at the array's corner past the rows of its group, 301.6 um
of wire for group 7 at 0.17 fF/um, about 51 fF before any gate, where the
budget took the segment as eight rows long (failure notes, section 9.4).
The WDEN_N line crosses 16 columns with three enable gates each (section
9.5 of the failure notes). The mean write, 0.942 pJ, stays within its
budget of 0.95 pJ and the limit of 1 pJ. The mean read, 0.870 pJ, is over
its budget of 0.82 pJ by 50 fJ, of which the RWLEN segment accounts for
24 fJ. The rest was not traced to one event.

9.3 Area and leakage
--------------------

The bank column is drawn with the column script from a row count and
signed off in its own configuration (bank_column, run in
build/signoff/bank_column on commit 97a241e, SIGNOFF PASS). The results
are given in the following table.

=========================  ================================================
Item                       Value
=========================  ================================================
Outline                    6.10 um by 300.39 um, 1,832.4 um2
Cell row pitch             4.4 um, 64 rows in 281.6 um
Periphery                  18.8 um tall, with the write driver as one pair
Devices                    474 transistors and one MIM capacitor (HI load)
DRC                        no violation
LVS                        475 devices and 201 ports match
Extracted wiring           422.5 fF, capacitance only
DL of a read 1 to 50%      1.03 ns at slow (limit 3 ns)
Sense amplifier wiring     2.70 fF (limit 3 fF)
=========================  ================================================

.. figure:: bank_column_layout.png

   The drawn bank column upright, with the periphery enlarged and each of
   its rows labelled. Layout of build/layout/nosdl_column64.gds, made by
   ``make`` on commit 6b2809f, whose bank column layout is unchanged since.

The rest of the bank is not drawn, so its area is an estimate. The bank
holds 9,713 transistors: 7,584 in the 16 columns, 1,576 in the decoder
(two predecoders, eight group gates and 64 row drivers), 493 in the
replica, 28 in the line buffers and 32 in the data inverters. The replica
column is taken at the size of a bank column, and the rest at the macro's
4.48 um2 a transistor, as given in the following table.

=====================================  ==============
Part                                   Area
=====================================  ==============
16 bank columns, 16 x 1,832.4 um2      29,318 um2
Replica column                         1,832 um2
Decoder and buffers, 1,636 x 4.48 um2  7,329 um2
Bank                                   38,480 um2
=====================================  ==============

That is 37.6 um2 a bit, against 26.8 um2 for the cell at its pitch.
The idle current of one bank column holding 1 in every cell is 0.803 uA
from VDDA at fast, so the bank's 16 columns draw about 12.8 uA at fast
(bank_leakage in build/signoff/bank_leak on commit 97a241e, outside CI).

10 Operating conditions and corners
===================================

The operating conditions are given in the following table.

=====================  =====================================================
Condition              Range
=====================  =====================================================
VDD, VDDA              1.08 to 1.32 V, both tied to one 1.2 V supply
Temperature            -40 to 85 C
Clock                  200 MHz, four phases of 5 ns an access
Margins                untrimmed
=====================  =====================================================

The corners of the specification are given in the following table. Every
row of sections 4, 6 and 7 is simulated at all five, except the array
leakage (fast only) and the layout rules, on which no corner bears.

=========  =======  ======  ======  ================
Corner     Process  Supply  Temp.   Passives
=========  =======  ======  ======  ================
typical    tt       1.20 V  25 C    typical
slow       ss       1.08 V  -40 C   worst case
fast       ff       1.32 V  85 C    best case
sf         sf       1.08 V  -40 C   typical
fs         fs       1.08 V  85 C    typical
=========  =======  ======  ======  ================

Each block's shortest bench was also run once without mismatch at the
crossings of these ranges (ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, ff
at 1.32 V and -40 C, and ss and ff with the passives reversed), on commit
9f5427f, whose circuits are those of CI f3665e9, as given in the crossings
report (nosdl crossings, section 2). Every bench resolved there, with the
column extracted wherever a bench uses it, and no bench failed. The access
time was 5.37 ns at most, DOUT held within 1.17 mV, WSB within 19.08 mV,
the sense margin 477.9 mV at least, and the write energy ratio, a stretch
row, 5.51% at most.
