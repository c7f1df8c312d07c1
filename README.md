# nosdl

nosdl is a 16-word by 16-bit SRAM macro for the instruction memory of a low-power microcontroller on IHP SG13G2, built from sg13_lv devices at 1.2 V. Each column has a single data line (DL) shared by the read and write ports of its 16 zero-sensitive 7T cells. A stored 0 keeps the read stack off, so reading it leaves DL at its precharge level, and an all-0 word costs little more than the wordline, control and sense amplifier energy. Instruction words are mostly zeros, while a differential 6T array swings one bitline per column on every access whatever the data.

The macro works over 1.08 to 1.32 V and -40 to 85 C with untrimmed margins. It is driven by an access controller in SystemVerilog, which sequences four 5 ns phases per 20 ns access on a 200 MHz clock.

The bank (nosdl_bank) holds 64 words of 16 bits on the same cell, with 64 cells on each DL. Its rows are decoded through two 3-to-8 predecoders, and the read, write and write-select enables reach only the group of eight rows that A[5:3] selects. A replica column reads a 1 on every read, and its detector times the sense enable SE, so SE comes once the slowest data line has swung far enough, at every corner. The same controller drives it with a 6-bit address.

## 1 Block diagram

```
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
```

The blocks are hand-written SPICE subcircuits in cells/. The two columns, the macro, the bank's decoder and the bank are typed out by scripts/column.py and scripts/netlist.py, and their outputs say so.

| Block | Subcircuit | Function |
|---|---|---|
| Cell | nosdl_cell | 7T zero-sensitive cell, stores 1 when node A is high |
| Address buffer | nosdl_addrbuf | true and complement of one address bit |
| Row driver | nosdl_rowdrv | NAND4 row select and the RWL, WWL and WSB drivers of one row |
| Line buffers | nosdl_ctrlbuf, nosdl_ctrlbuf_columns, nosdl_ctrlbuf_strong, nosdl_ctrlbuf_wden | the macro's own buffer on each control input: RWLEN, WSEN and WWLEN along the rows, PRE_N and SE across the columns, and WDEN gated by PRE_N into the write drivers' enable WDEN_N, active low |
| Data input | nosdl_datainv | the inverter that each DIN bit passes (DL = NOT data) |
| Precharge | nosdl_precharge | one PMOS from VDDA to DL or HI |
| Sense amplifier | nosdl_sense | zero-switching: a deciding gate on DL against HI, its decision restored to full swing, and an output latch that holds DOUT and is set or reset only when the data changes |
| Write driver | nosdl_wdrv | inverter pair with a tri-stated second stage, its pull-down gated by a NOR of WDEN_N and DINB |
| Column | nosdl_column | 16 cells, DL and HI precharge, sense amplifier, write driver |
| Macro | nosdl_macro | 16 columns, decoder, control buffers, HI line |
| Controller | nosdl_ctrl | phase sequencer and input registers (rtl/), with the address width AW as a parameter |

The bank is built from the blocks below as well as the cell, the data input, the write driver and the sense amplifier. It is shown in the following diagram.

```
  req we addr[5:0] wdata[15:0]         clk (200 MHz)  rst_n
          |                                |
  +-------v--------------------------------v-----------------+
  | nosdl_ctrl, AW = 6       SystemVerilog, d_cosim in ngspice |
  +--+------+------+------+------+------+------+---------+----+
     A[5:0] PRE_N  RWLEN  SEW    WSEN   WWLEN  WDEN  DIN[15:0]
     |      |      |      |      |      |      |      |
  +--v------v------v------v------v------v------v------v-----+
  | nosdl_bank                                    VDD VDDA  |
  |  line buffers        16 x nosdl_column64                |
  |  2 x nosdl_predec    +-----------------------------+    |
  |  8 x nosdl_group:    | 64 x nosdl_cell    (DL)     |    |
  |   enables gated by   | precharge, sense, wdrv      |    |
  |   A[5:3], 8 rows     +--------------+--------------+    |
  |  64 x nosdl_rowdrv64 (RWL WWL WSB a row)                |
  |  nosdl_replica: replica RWL, RDL, detector -> DONE      |
  |                 SE = DONE and SEW                       |
  +---------------------------------------|-----------------+
                                          DOUT[15:0]
```

| Block | Subcircuit | Function |
|---|---|---|
| Predecoder | nosdl_predec, nosdl_predec_line | 3-to-8, a NAND3 and an inverter a line, one on A[2:0] and one on A[5:3] |
| Group enable | nosdl_group | RWLEN, WWLEN and WSEN gated by the group's A[5:3] line onto the segments of its eight rows |
| Row driver | nosdl_rowdrv64 | NAND2 of a gated enable and an A[2:0] line for each of RWL, WWL and WSB |
| Line buffers | nosdl_ctrlbuf_group, nosdl_ctrlbuf_precharge, nosdl_ctrlbuf_wden | the enable trunks, the precharge line, which turns on only once the write drivers are off, and the drivers' enable WDEN_N, which turns on only once the precharge is off |
| Precharge | nosdl_precharge64 | the 0.30 um PMOS of a 64-cell DL |
| Bank column | nosdl_column64 | 64 cells on one DL, precharge, sense amplifier and write driver |
| Replica | nosdl_replica, nosdl_replica_rwl, nosdl_replica_cell, nosdl_replica_idle, nosdl_replica_sense | a copy of the RWL path of the last row at 0.196 scale, a replica line RDL with a DL's load and one cell that reads 1, a detector on HI that trips lower than the deciding gate, the DONE latch and the SE driver |
| Bank | nosdl_bank | 16 bank columns, the replica, the decoder and the line buffers |

## 2 Ports

The ports of the macro are given in the following table.

| Port | Direction | Description |
|---|---|---|
| A[3:0] | in | row address, stable from the start of precharge to the end of the access |
| PRE_N | in | DL and HI precharge, active low |
| RWLEN | in | read wordline enable |
| SE | in | sense enable |
| WSEN | in | write select, cuts the tail of the addressed row |
| WWLEN | in | write wordline enable |
| WDEN | in | write driver enable |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, held until the next read resolves |
| VDD, VDDA, VSS | supply | periphery 1.2 V, array 1.2 V, ground |

The bank has the same ports with the two changes given in the following table.

| Port | Direction | Description |
|---|---|---|
| A[5:0] | in | row address, A[5:3] the group of eight rows and A[2:0] the row in it |
| SEW | in | sense window, high over P1 and P2 of a read; SE follows it once the replica has set DONE |

## 3 Results

The column is drawn (layout/column.py) and signed off on its own by `signoff run signoff/column.toml`: no DRC error, an LVS match of 139 devices, 6.10 um by 89.51 um (546.0 um2, against 957.6 um2 before the energy rework) and 131.4 fF of extracted wiring (against 245.1 fF). The periphery below the 16 cells is 19.1 um tall. Every bench that uses the column simulates its extracted netlist with capacitance, and the other blocks as schematics with junction areas. The cell benches (cell_snm, cell_write) simulate the cell's schematic alone.

The figures below come from the whole sign-off run of CI on commit f3665e9 (named "CI f3665e9"), where both configurations ended SIGNOFF PASS. After f3665e9 the documents changed, and the layout, layout rules and plot scripts were tidied with no change to what they make: the column's GDS holds the same shapes and labels. The column's layout plot was redrawn upright, and the energy plot from the model run named below. The four energy rows come from `signoff sim signoff/nosdl.toml` on commit 2b51438 in build/signoff/doc_macro (named "doc_macro"), whose macro circuits are those of CI f3665e9, because the model's column bench now drives PRE_N, SE and WDEN_N through the macro's own line buffers. Margins are given as the lowest mean over the corners and the largest sigma, from 30 samples a corner for the cell and 20 for the column. doc/datasheet.rst gives every figure per corner.

| Row | Limit | Figure, worst corner | Netlist | Run | Status |
|---|---|---|---|---|---|
| 64-access pattern, every corner | 0 bit errors | 0 at all five corners | extracted column | CI f3665e9 | met |
| Read access time | at most 7 ns | 5.37 ns at slow, 5.13 to 5.28 ns elsewhere | extracted column | CI f3665e9 | met |
| Read SNM, mean less 4 sigma | at least 80 mV | 151.2 mV mean (fs), 9.71 mV sigma (slow), 112.35 mV | cell schematic | CI f3665e9 | met |
| 1->0 write margin, mean less 4 sigma | at least 100 mV | 179.9 mV mean (slow), 16.0 mV sigma (sf), 115.92 mV | cell schematic with the write driver | CI f3665e9 | met |
| 0->1 write margin, mean less 4 sigma | at least 100 mV | 276.7 mV mean (sf), 19.1 mV sigma (fast), 200.25 mV | cell schematic with the write driver | CI f3665e9 | met |
| Sense margin, mean less 4 sigma | at least 60 mV | 483.03 mV mean (slow), 7.54 mV sigma (fast), 452.85 mV | extracted column with HI stand-ins, above the whole macro's | CI f3665e9 | met |
| Read-0 distance, mean less 4 sigma | at least 60 mV | 547.66 mV mean (sf), 7.54 mV sigma (fast), 517.48 mV | extracted column | CI f3665e9 | met |
| Read-1 distance, mean less 4 sigma | at least 60 mV | 483.03 mV mean (slow), 7.60 mV sigma (fast), 452.61 mV | extracted column with HI stand-ins, above the whole macro's | CI f3665e9 | met |
| All-0 read energy over all-1 read energy (typical) | at most 60% | 15.6% (0.184 pJ over 1.179 pJ) | extracted column | doc_macro | met |
| Average energy per access (typical) | at most 1 pJ | 0.728 pJ, the mean write over the published mix (mean read 0.447 pJ) | model, extracted column | doc_macro | met |
| Model against transistors, 64-access energy (typical) | within 10% | 1.5% (78.12 pJ against 79.27 pJ of CI f3665e9) | model; extracted column | doc_macro | met |
| Model against transistors, 8-access mixed pattern (typical) | within 10% | 2.0% (8.07 pJ against 8.23 pJ) | model; extracted column | doc_macro | met |
| Mixed pattern bit errors (typical) | 0 | 0 | extracted column | CI f3665e9 | met |
| DOUT held through a write after a read of 0 | at most 100 mV | 1.16 mV at fast | extracted column | CI f3665e9 | met |
| WSB dip outside a row's own writes | at most 50 mV | 19.08 mV at slow | schematic | CI f3665e9 | met |
| Controller edges off the phase table by 0.1 ns | 0 | 0 at every corner | controller in d_cosim | CI f3665e9 | met |
| Controller testbench, failed checks | 0 | 0 | Icarus | CI f3665e9 | met |
| Controller unknown outputs after reset | 0 | 0 | Icarus | CI f3665e9 | met |
| Controller setup and hold slack, 5% derate | at least 0 | 0.399 ns setup (slow), 0.120 ns hold (fast) | OpenROAD, routed | CI f3665e9 | met |
| Controller routing violations | 0 | 0 | OpenROAD, routed | CI f3665e9 | met |
| N+ beyond 20 um of a substrate tie (LU.b) | 0 | 0 | drawn column | CI f3665e9 | met |
| Wide-metal spacing | 0 | 0 | drawn column | CI f3665e9 | met |
| Wiring of a sense amplifier inner net | at most 3 fF | 2.72 fF | drawn column | CI f3665e9 | met |
| 0->0 over 0->1 write energy, one column (stretch) | at most 20% | 5.34% at fast, 0.79% at typical | extracted column | CI f3665e9 | met for one column, missed for a whole word (21.7%, model, typical, doc_macro) |
| Array leakage at fast (stretch) | at most 0.5 uA | 3.25 uA | extracted column | CI f3665e9 | unmet, pending |

The read-0 and read-1 distances and the 0->1 write margin are rows of the project's own configuration, with the limits of the specification's sense margin and 1->0 write margin. The energy model runs its own column, periphery, decoder and leakage benches at the corner (model/), and its per-event figures, against the budget of the plan, are given in the datasheet (doc/datasheet.rst), section 5.

In CI f3665e9 `make test` took 1,629 s on 8 cores, and the whole `.ci/run` 27.2 min and 201 min of CPU. A macro_pattern run took 1,302 to 1,532 s of one core (6,956 s for the five corners), column_sense 1,324 s for its 100 samples, cell_write 1,215 s, column_read 802 s and rowdrv 667 s for five corners each. doc/crossings.rst gives each block's shortest bench at the crossed corners outside CI, and doc/failures.rst every failure met on the way.

### 3.1 Bank

The bank is signed off by `signoff run signoff/bank.toml`, of kind models, and its drawn column by `signoff run signoff/bank_column.toml`, of kind analog: no DRC error, an LVS match of 475 devices and 201 ports, 6.10 um by 300.39 um (1,832.4 um2) and 422.5 fF of extracted wiring. The bank's other blocks are schematics. Its rows are the project's own, from the plan of the bank, and are given in the following table, from the run on commit d5abfb3 (build/signoff/bank), which ended SIGNOFF PASS. Distances are given as the lowest mean over the corners, the largest sigma and the mean less 4 sigma, from 20 samples a corner.

| Row | Limit | Figure, worst corner | Netlist | Status |
|---|---|---|---|---|
| Pattern on rows 0, 21, 42 and 63 (typical) | 0 bit errors | 0 of 192 read bits | extracted bank column, whole bank | met |
| Decoder, each address its own lines (slow, fast) | 0 faults | 0 at both | decoder schematic | met |
| Decoder settled after the address (slow) | at most 2 ns | 1.00 ns | decoder schematic | met |
| Read-1 distance at SE, mean less 4 sigma | at least 60 mV | 359.4 mV mean (sf), 65.5 mV sigma (sf), 97.2 mV | sampled bench | met |
| Read-1 distance at SE, every sample at sf | at least 60 mV | 186.0 mV | sampled bench | met |
| Read-0 distance at SE, mean less 4 sigma | at least 60 mV | 534.6 mV mean (sf), 7.96 mV sigma (fast), 502.7 mV | sampled bench | met |
| Sampled bench against the whole bank, DL at SE, each corner | within 15 mV | 12.0 mV (sf) | both | met |
| Access time (slow) | at most 5 ns | 3.26 ns | extracted bank column, whole bank | met |
| All-0 over all-1 read energy (typical) | at most 60% | 14.6% (0.363 pJ over 2.488 pJ) | extracted bank column, whole bank | met |
| Energy per access (typical) | at most 1 pJ | 0.942 pJ, the mean write (mean read 0.870 pJ) | model, extracted bank column | met |
| Model against transistors, pattern energy (typical) | within 10% | 1.0% (32.90 pJ against 33.23 pJ) | model; extracted bank column | met |
| WSB dip outside a row's own writes (typical) | at most 50 mV | 6.3 mV | extracted bank column, whole bank | met |
| Precharge and write driver handover, every corner | at least 0 ns | 0.19 ns (fast) | line buffer schematics | met |
| Controller with AW = 6, testbench and reset test | 0 | 0 and 0 | Icarus | met |
| Controller with AW = 6, slack with 5% derate | at least 0 | 0.429 ns setup, 0.116 ns hold | OpenROAD, routed | met |
| Planted fault: replica detector sized as the deciding gate | caught | caught by the every-sample row at sf | sampled bench | met |

The datasheet (doc/datasheet.rst, section 9) gives the figures per corner, the bank's timing and energy budgets and an area estimate of 38,480 um2.

In that run the bank's benches took about 58 min of CPU against the bank's budget of 75 min: bank_pattern 21.8 min at typical, bank_sense 14.3 min for its five nominal runs and 100 samples, bank_decoder 6.1 min at slow and fast, bank_read 5.6 min for the five corners, the bank model 5.2 min, the planted fault 2.5 min, and the handshake, replica RWL and controller flow runs about 2 min together, taken from each ngspice run's own timing and, for the model and flow, from their logs' times. The bank's whole runs clock the controller from a digital oscillator, which cut the pattern's time points from 6,545 to 3,996 (design failures, section 9.9).

signoff/pending lists every row, part and fault of the specification that is not met or not built yet, with its reason.

## 4 Building and testing

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 with its XSPICE d_cosim and Icarus (ivlng) support, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, Python 3 with pytest, numpy and the klayout module (matplotlib only for `make plots`), KLayout for the kit's PCells, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | types out the column, macro and bank netlists, builds the controller images for d_cosim and draws both columns (build/layout/nosdl_column.gds and nosdl_column64.gds) |
| `make sim` | runs the whole-macro pattern bench at the typical corner through `signoff sim` |
| `make stream STREAM=FILE` | plays the access stream in FILE on the whole macro at the typical corner through `signoff sim` (benches/stream.toml, outside CI), prints its energy and bit errors, then runs the energy model on the same file, with the parameters of a model run at typical that it makes once in build/signoff/stream_model (or MODEL_PARAMETERS) |
| `make stream STREAM=FILE BANK=1` | plays a stream of `o_aa_dddd` lines on the whole bank in the same way (benches/bank_stream.toml) |
| `make flow` | runs the controller through the kit's stock OpenROAD flow, as its sign-off bench does |
| `make plots` | draws the datasheet's plots in doc/ from a whole sign-off run (SIGNOFF_RUN), the macro's and the bank's read waveform runs (made when missing) and a model run; it needs matplotlib, which CI does not install because nothing in CI draws a plot |
| `make crossings` | runs each block's shortest bench at the crossed corners and writes doc/crossings.rst |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

A stream file holds one access a line as `o_a_dddd` in hex, which `$readmemh` reads as one 24-bit word, with o 1 for a write and 0 for a read, a the word and dddd the data (0000 for a read). Comments start with `//`. Every word holds 0 at the start, so a read of a word never written returns 0000. The table below gives two examples.

| Line | Access |
|---|---|
| `1_3_abcd` | writes ABCD to word 3 |
| `0_3_0000` | reads word 3 |

A bank stream holds `o_aa_dddd`, with aa the word in two hex digits (00 to 3f). The bank's cells start in whatever state its operating point leaves, so a bank stream must write a word before it reads it.

The benches' own streams are typed out by scripts/streams.py into benches/streams/ (`make streams`), and each controller image is built around one of them.

CI runs `.ci/run`, which installs what it uses and calls `make test`.
