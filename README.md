# nosdl

nosdl is a 16-word by 16-bit SRAM macro for the instruction memory of a low-power microcontroller on IHP SG13G2, built from sg13_lv devices at 1.2 V. Each column has a single data line (DL) shared by the read and write ports of its 16 zero-sensitive 7T cells. A stored 0 keeps the read stack off, so reading it leaves DL at its precharge level, and an all-0 word costs little more than the wordline, control and sense amplifier energy. Instruction words are mostly zeros, while a differential 6T array swings one bitline per column on every access whatever the data.

The macro works over 1.08 to 1.32 V and -40 to 85 C with untrimmed margins. It is driven by an access controller in SystemVerilog, which sequences four 5 ns phases per 20 ns access on a 200 MHz clock.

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

The blocks are hand-written SPICE subcircuits in cells/. The column and the macro are typed out by scripts/column.py and scripts/netlist.py, and their outputs say so.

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
| Controller | nosdl_ctrl | phase sequencer and input registers (rtl/) |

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

## 3 Results

The column is drawn (layout/column.py) and signed off on its own by `signoff run signoff/column.toml`: no DRC error, an LVS match of 139 devices, 6.10 um by 89.51 um (546.0 um2, against 957.6 um2 before the energy rework) and 131.4 fF of extracted wiring (against 245.1 fF). The periphery below the 16 cells is 19.1 um tall. Every bench that uses the column simulates its extracted netlist with capacitance, and the other blocks as schematics with junction areas. The cell benches (cell_snm, cell_write) simulate the cell's schematic alone.

The figures below come from the whole sign-off run of CI on commit f3665e9 (named "CI f3665e9"), where both configurations ended SIGNOFF PASS. After f3665e9 the documents changed, and the layout, layout rules and plot scripts were tidied with no change to what they make: the column's GDS holds the same shapes and labels, and the plots are the same files. Margins are given as the lowest mean over the corners and the largest sigma, from 30 samples a corner for the cell and 20 for the column. doc/datasheet.rst gives every figure per corner.

| Row | Limit | Figure, worst corner | Netlist | Run | Status |
|---|---|---|---|---|---|
| 64-access pattern, every corner | 0 bit errors | 0 at all five corners | extracted column | CI f3665e9 | met |
| Read access time | at most 7 ns | 5.37 ns at slow, 5.13 to 5.28 ns elsewhere | extracted column | CI f3665e9 | met |
| Read SNM, mean less 4 sigma | at least 80 mV | 151.2 mV mean (fs), 9.71 mV sigma (slow), 112.35 mV | cell schematic | CI f3665e9 | met |
| 1->0 write margin, mean less 4 sigma | at least 100 mV | 179.9 mV mean (slow), 16.0 mV sigma (sf), 115.92 mV | cell schematic with the write driver | CI f3665e9 | met |
| 0->1 write margin, mean less 4 sigma | at least 100 mV | 276.7 mV mean (sf), 19.1 mV sigma (fast), 200.25 mV | cell schematic with the write driver | CI f3665e9 | met |
| Sense margin, mean less 4 sigma | at least 60 mV | 483.03 mV mean (slow), 7.54 mV sigma (fast), 452.85 mV | extracted column | CI f3665e9 | met |
| Read-0 distance, mean less 4 sigma | at least 60 mV | 547.66 mV mean (sf), 7.54 mV sigma (fast), 517.48 mV | extracted column | CI f3665e9 | met |
| Read-1 distance, mean less 4 sigma | at least 60 mV | 483.03 mV mean (slow), 7.60 mV sigma (fast), 452.61 mV | extracted column | CI f3665e9 | met |
| All-0 read energy over all-1 read energy (typical) | at most 60% | 15.8% (0.182 pJ over 1.154 pJ) | extracted column | CI f3665e9 | met |
| Average energy per access (typical) | at most 1 pJ | 0.713 pJ, the mean write over the published mix (mean read 0.442 pJ) | model, extracted column | CI f3665e9 | met |
| Model against transistors, 64-access energy (typical) | within 10% | 4.6% (75.59 pJ against 79.27 pJ) | model; extracted column | CI f3665e9 | met |
| Model against transistors, 8-access mixed pattern (typical) | within 10% | 3.9% (7.81 pJ against 8.13 pJ) | model; extracted column | CI f3665e9 | met |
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
| 0->0 over 0->1 write energy (stretch) | at most 20% | 5.34% at fast, 0.79% at typical | extracted column | CI f3665e9 | met |
| Array leakage at fast (stretch) | at most 0.5 uA | 3.25 uA | extracted column | CI f3665e9 | unmet, pending |

The read-0 and read-1 distances and the 0->1 write margin are rows of the project's own configuration, with the limits of the specification's sense margin and 1->0 write margin. The energy model runs its own column, periphery, decoder and leakage benches at the corner (model/), and its per-event figures, against the budget of the plan, are given in the datasheet (doc/datasheet.rst), section 5.

In CI f3665e9 `make test` took 1,629 s on 8 cores, and the whole `.ci/run` 27.2 min and 201 min of CPU. A macro_pattern run took 1,302 to 1,532 s of one core (6,956 s for the five corners), column_sense 1,324 s for its 100 samples, cell_write 1,215 s, column_read 802 s and rowdrv 667 s for five corners each. doc/crossings.rst gives each block's shortest bench at the crossed corners outside CI, and doc/failures.rst every failure met on the way.

signoff/pending lists every row, part and fault of the specification that is not met or not built yet, with its reason.

## 4 Building and testing

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 with its XSPICE d_cosim and Icarus (ivlng) support, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, Python 3 with pytest, numpy and the klayout module (matplotlib only for `make plots`), KLayout for the kit's PCells, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | types out the column and macro netlists, builds the controller images for d_cosim and draws the column (build/layout/nosdl_column.gds) |
| `make sim` | runs the whole-macro pattern bench at the typical corner through `signoff sim` |
| `make stream STREAM=FILE` | plays the access stream in FILE on the whole macro at the typical corner through `signoff sim` (benches/stream.toml, outside CI), prints its energy and bit errors, then runs the energy model on the same file, with the parameters of a model run at typical that it makes once in build/signoff/stream_model (or MODEL_PARAMETERS) |
| `make flow` | runs the controller through the kit's stock OpenROAD flow, as its sign-off bench does |
| `make plots` | draws the datasheet's plots in doc/ from a whole sign-off run (SIGNOFF_RUN), the read waveform run (made when missing) and a model run; it needs matplotlib, which CI does not install because nothing in CI draws a plot |
| `make crossings` | runs each block's shortest bench at the crossed corners and writes doc/crossings.rst |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

A stream file holds one access a line as `o_a_dddd` in hex, which `$readmemh` reads as one 24-bit word, with o 1 for a write and 0 for a read, a the word and dddd the data (0000 for a read). Comments start with `//`. Every word holds 0 at the start, so a read of a word never written returns 0000. The table below gives two examples.

| Line | Access |
|---|---|
| `1_3_abcd` | writes ABCD to word 3 |
| `0_3_0000` | reads word 3 |

The benches' own streams are typed out by scripts/streams.py into benches/streams/ (`make streams`), and each controller image is built around one of them.

CI runs `.ci/run`, which installs what it uses and calls `make test`.
