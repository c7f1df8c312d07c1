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
every access as four 5 ns phases on a 200 MHz clock. The main figures of the
macro are given in the following table, each at its worst corner.

===========================  ===================================  =============================
Item                         Value                                Netlist or basis
===========================  ===================================  =============================
Organisation                 16 words of 16 bits, one word a row
Supply and temperature       1.08 to 1.32 V, -40 to 85 C
Access cycle                 20 ns, read or write
Access time, RWL to DOUT     6.87 ns at slow (at most 7 ns)       extracted column
Read SNM, goal of section 6  112.3 mV (at least 80 mV)            cell schematic
Column                       6.10 um by 156.98 um, 957.6 um2      layout
Macro                        about 21,700 um2                     estimate, periphery not drawn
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
     |  nosdl_ctrlbuf x 6     16 x nosdl_column               |
     |  nosdl_addrbuf x 4     +----------------------------+  |
     |  nosdl_rowdrv x 16 --->| 16 x nosdl_cell   (DL)     |  |
     |  nosdl_datainv x 16    | nosdl_precharge   DL, HI   |  |
     |   RWL WWL WSB a row    | nosdl_sense  <--- HI line  |  |
     |                        | nosdl_wdrv   <--- DINB     |  |
     |                        +-------------+--------------+  |
     +--------------------------------------|-----------------+
                                            DOUT[15:0]

The blocks of the macro are listed in the following table.

===============  ======================  ==================================================
Block            Subcircuit              Function
===============  ======================  ==================================================
Cell             nosdl_cell              7T zero-sensitive cell, stores 1 with node A high
Row driver       nosdl_rowdrv            NAND4 row select, RWL, WWL and WSB drivers
Address buffer   nosdl_addrbuf           true and complement of one address bit
Control buffer   nosdl_ctrlbuf(_strong)  the macro's own buffer on each control input
Data input       nosdl_datainv           one inverter on each DIN bit (DL = NOT data)
Precharge        nosdl_precharge         one PMOS from VDDA to DL or HI
Sense amplifier  nosdl_sense             zero-sensitive latch with an output hold latch
Write driver     nosdl_wdrv              inverter pair, second stage tri-stated
Column           nosdl_column            16 cells, precharge, sense amplifier, write driver
Controller       nosdl_ctrl              phase sequencer and input registers
===============  ======================  ==================================================

The figures in this datasheet come from the CI run on commit a06dd23 unless
another run is named, and only those of section 5 that say so come from the
model. Every bench that uses the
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
(``signoff sim doc/plots.toml read_waveform --corner typical --samples 0
--out build/signoff/ds_read`` on commit 87cc778, extracted column in the
whole macro, driven by the controller in d_cosim).

=========================================  ==============  ==============
Event, from RWL at 50%                     Read of 0       Read of 1
=========================================  ==============  ==============
RWL at 50%, after the clock edge of P1     1.52 ns         1.52 ns
DL at 50%                                  stays high      0.40 ns
RWL fall at 50%                            5.07 ns         5.06 ns
SE at 50% at the columns                   5.38 ns         5.42 ns
DOUT at 50%                                6.05 ns         6.07 ns
SE fall at 50%                             10.32 ns        10.32 ns
=========================================  ==============  ==============

.. figure:: read_waveform.png

   Read of 0 and read of 1 of word 0, bit 0, at typical, aligned on the RWL
   rise. Extracted column in the whole macro, run read_waveform in
   build/signoff/ds_read (signoff sim on commit 87cc778).

The drawn column's own configuration holds two links of this chain on the
extracted column alone, with RWL and SE from kit buffers in the bench. At
slow, DL of a read 1 falls to 50% 0.52 ns after RWL and DOUT follows SE by
0.83 ns, against that configuration's own limits of 1.5 ns and 1.0 ns.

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
typical    6.05 ns      6.07 ns      6.07 ns      5.38 ns
slow       6.81 ns      6.87 ns      6.87 ns      5.34 ns
fast       5.66 ns      5.67 ns      5.67 ns      5.32 ns
sf         6.27 ns      6.29 ns      6.29 ns      5.22 ns
fs         6.37 ns      6.44 ns      6.44 ns      5.60 ns
=========  ===========  ===========  ===========  =================

RWL reaches 50% 1.4 to 1.7 ns after the clock edge that starts P1, so DOUT is
valid 12.1 to 13.6 ns after the start of the access, within its 20 ns.

5 Energy
========

The read energies of an all-0 and an all-1 word are measured on the whole
macro's transistors by macro_energy, each as the second of two identical
reads. Every other energy comes from the model at the same corner. The model
counts the charge that each event of an access draws from VDD and VDDA,
with parameters from its own column, periphery, decoder and leakage benches
(extracted column, schematic periphery), run by ``signoff sim
signoff/nosdl.toml model`` in build/signoff/m_typ3 at typical and
build/signoff/m_fast3 at fast. The energies are given in the following
table. The write energies are for a whole word of one transition with DIN
unchanged.

================================  ==========  ==========  ==============================
Access                            typical     fast        Source
================================  ==========  ==========  ==============================
Read, all-0 word                  3.17 pJ                 macro_energy, CI on a06dd23
Read, all-1 word                  3.80 pJ                 macro_energy, CI on a06dd23
Read, all-0 word                  3.25 pJ     4.13 pJ     model
Read, all-1 word                  3.84 pJ     4.80 pJ     model
Write, 0->0                       1.18 pJ     1.49 pJ     model
Write, 0->1                       2.80 pJ     3.62 pJ     model
Write, 1->0                       1.48 pJ     1.86 pJ     model
Write, 1->1                       2.44 pJ     3.13 pJ     model
Mean read, published mix          3.56 pJ     4.50 pJ     model
Mean write, published mix         1.55 pJ     1.97 pJ     model
================================  ==========  ==========  ==============================

The published mix is that of an instruction cache (Value-Conscious Cache:
Simple Technique for Reducing Cache Access Power, section 5.1, Table 3).
The model plays a seeded stream of 10,000 reads and 10,000 writes whose bits
follow it, and the energy per access is the larger of the mean read and the
mean write, so that it holds for any mix of the two. Both energy rows of the
specification are unmet, as given in the following table.

==========================================  =========  ============  ===================
Row                                         Limit      Figure        Status
==========================================  =========  ============  ===================
All-0 read over all-1 read (transistors)    60%        83.4%         unmet
Energy per access (model)                   1 pJ       3.56 pJ       unmet
0->0 over 0->1 write, one column (stretch)  20%        21.7% at fs   unmet (stretch)
==========================================  =========  ============  ===================

An all-0 read costs most of an all-1 read because the latch sense amplifier
drops one of its two nodes on every read, whatever the data, and the SE line
with its 16 sense amplifiers takes 0.68 pJ of every read. The model puts the
sense amplifiers and column restores of an all-0 read at 99.3 fF a column,
against 25.8 fF more for a read of 1. Three attempts to cut this, on edited
copies of the extracted column, are described in the failure notes (section
4.6). The best kept every read correct and reached 79.5% and 2.32 pJ an
access, so both rows stand open.

.. figure:: energy_zeros.png

   Mean read and mean write energy against the share of 0 bits in every
   word read, stored and written, from the model's parameters at typical
   (build/signoff/m_typ3).

The model is held to the transistors on two patterns at typical, as given in
the following table. The 64-access checkerboard is the specification's
comparison, and the mixed pattern alternates writes and reads over random
words and data.

========================  ===========  ===========  ======  ======  ==========================
Pattern                   Model        Transistors  Error   Limit   Transistor run
========================  ===========  ===========  ======  ======  ==========================
64-access checkerboard    212.41 pJ    209.87 pJ    1.2%    10%     macro_pattern, CI on a06dd23
8-access mixed            23.96 pJ     23.77 pJ     0.8%    10%     macro_mixed, build/signoff/mx8
========================  ===========  ===========  ======  ======  ==========================

The model also gives the droop of a read-0 DL over P1 with the 15 other
cells holding 1, from the leakage of one cell holding 1 into a precharged DL
(0.015 nA at typical, 2.12 nA at fast) and the DL capacitance with the
sense amplifier's DL-side node (61.6 fF and 63.2 fF). The droop is 0.018 mV
at typical and 2.51 mV at fast. On the transistors, column_sense finds the
read-0 DL 8.6 mV at typical and 4.6 mV at fast above HI at strobe (means of
20 samples, CI on a06dd23), so the leakage droop is small beside the edges
that couple onto both lines.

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
- The sense margin is the smaller distance from the trip point to the DL-side
  latch node at strobe, on a read of 0 with the 15 other cells holding 1 and
  on a read of 1, with HI loaded as in the whole macro.
- The read-1 distance is the trip point less that node's level on a read
  of 1.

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
| 1->0 write      | mean              | 473.7   | 182.0 | 804.8 | 224.5 | 529.0 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 15.51   | 15.50 | 15.92 | 15.47 | 14.28 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 411.7   | 120.0 | 741.1 | 162.6 | 471.9 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| 0->1 write      | mean              | 425.8   | 260.5 | 568.0 | 252.6 | 448.4 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 14.72   | 14.40 | 16.23 | 14.91 | 14.56 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 366.9   | 202.9 | 503.1 | 192.9 | 390.2 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| Sense margin    | mean              | 256.8   | 144.6 | 329.3 | 155.3 | 247.0 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 8.73    | 7.61  | 8.41  | 8.54  | 6.37  |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 221.9   | 114.1 | 295.7 | 121.1 | 221.5 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
| Read-1 distance | mean              | 356.6   | 271.3 | 499.9 | 319.9 | 260.0 |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | sigma             | 9.76    | 8.12  | 9.65  | 10.36 | 9.13  |
+-----------------+-------------------+---------+-------+-------+-------+-------+
|                 | mean less 4 sigma | 317.6   | 238.8 | 461.3 | 278.5 | 223.5 |
+-----------------+-------------------+---------+-------+-------+-------+-------+

The figures held to the limits are given in the following table, in mV.
The goal is the lowest mean less four times the largest sigma, and every
goal is met. The 0->1 write margin and the read-1 distance are rows of the
project's own configuration, with the limits of the specification's 1->0 write
margin and sense margin.

===============  ============  ==============  =====  =====  ===============================
Margin           Lowest mean   Largest sigma   Goal   Limit  Netlist
===============  ============  ==============  =====  =====  ===============================
Read SNM         151.2 (fs)    9.71 (slow)     112.3  80     cell schematic
1->0 write       182.0 (slow)  15.92 (fast)    118.4  100    cell schematic with write driver
0->1 write       252.6 (sf)    16.23 (fast)    187.7  100    cell schematic with write driver
Sense margin     144.6 (slow)  8.73 (typical)  109.6  60     extracted column
Read-1 distance  260.0 (fs)    10.36 (sf)      218.5  60     extracted column
===============  ============  ==============  =====  =====  ===============================

.. figure:: snm_butterfly.png

   Butterfly curves of the 30 samples at fs, the corner of the lowest mean
   read SNM, with the largest squares of the lowest sample marked. Cell
   schematic, cell_snm, CI run on commit a06dd23.

.. figure:: write_margins.png

   1->0 write margin at slow and 0->1 write margin at sf, the corners of the
   lowest means, over 30 samples each, with the limit. Cell schematic with the
   write driver, cell_write, CI run on commit a06dd23.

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
| Array leakage, all cells holding 1, VDDA (stretch) | 0.5 uA | 3.23 uA at fast   | extracted column, whole macro | unmet (stretch) |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Periphery idle current, VDD, same run              | none   | 1.04 uA at fast   | extracted column, whole macro | printed         |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| DOUT held through a write after a read of 0        | 100 mV | 9.95 mV at fast   | extracted column, whole macro | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| WSB dip outside a row's own writes                 | 50 mV  | 0.041 mV at fast  | row driver schematic          | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Controller edges off the phase table by 0.1 ns     | 0      | 0 at every corner | controller in d_cosim         | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| N+ beyond 20 um of a substrate tie (LU.b)          | 0      | 0                 | drawn column                  | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+
| Spacing beside wide metal                          | 0      | 0                 | drawn column                  | met             |
+----------------------------------------------------+--------+-------------------+-------------------------------+-----------------+

The held DOUT rose by 6.46 to 9.95 mV over the corners, and WSB dipped by
0.023 to 0.041 mV.

The controller is checked in Icarus by a self-checking testbench around a
behavioural macro that stores a word only when the write phases come in
order, and by a reset test that fails on any unknown output from the first
clock edge after reset. It is also taken through the kit's stock OpenROAD
flow at a 5 ns clock with both edges in use, timed at the slow and fast
corners of the standard cells with a 5% derate. Its rows are given in the
following table, from ``signoff sim`` runs on commit 30f623e (folders
lg_bench, lg_reset and lg_flow).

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
is the only block with a layout. The results of its sign-off are given in the
following table (column configuration, CI run on commit a06dd23).

=========================  ================================================
Item                       Value
=========================  ================================================
Outline                    6.10 um by 156.98 um, 957.6 um2
Cell row pitch             4.4 um, 16 rows in 70.4 um
Devices                    158 transistors and one MIM capacitor (HI load)
DRC                        no violation
LVS                        159 devices and 57 ports match
Extracted wiring           245.1 fF, capacitance only
=========================  ================================================

.. figure:: column_layout.png

   The drawn column on its side, cut below the array. Layout of
   build/layout/nosdl_column.gds, made by ``make`` on commit a06dd23.

The periphery outside the columns is not drawn, so the macro's area is an
estimate. It holds 560 transistors: 16 row drivers of 30, 4 address buffers
of 6, 6 control buffers of 4 and 16 data inverters of 2. The column's
precharge, write driver and sense amplifier rows, with their track channels
and the HI load, take the 86.18 um of the column below the array, 525.7 um2
for 46 transistors, or 11.43 um2 a transistor. The periphery is estimated at
that density. The estimate is given in the following table.

=================================  ==============
Part                               Area
=================================  ==============
16 columns, 16 x 957.6 um2         15,321 um2
Periphery, 560 x 11.43 um2         6,400 um2
Macro                              21,721 um2
=================================  ==============

At the whole column's average of 6.06 um2 a transistor, the periphery would
take 3,394 um2 and the macro 18,715 um2. The column is drawn on a 5.6 um
pitch with its rails and its HI, PRE_N, SE and WDEN lines running to both
edges, so that columns can abut. A row of 16 would then be 90.1 um wide
rather than 97.6 um, but no such row has been drawn or checked. The
controller is logic, placed outside the macro. Its routed block takes
3,571 um2 in the OpenROAD run above, which the macro estimate does not
include.

9 Operating conditions and corners
==================================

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
5bb6d93, as given in the crossings report (nosdl crossings, section 2).
Every bench resolved there, with the column extracted wherever a bench uses
it. The access time was 6.87 ns at most, DOUT held within 10.1 mV and WSB
within 0.041 mV, while the write energy ratio, a stretch row, missed its 20%
at four of the five crossings (22.3% at most).
