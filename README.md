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
  |  nosdl_ctrlbuf x 6     16 x nosdl_column               |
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
| Control buffers | nosdl_ctrlbuf, nosdl_ctrlbuf_strong | the macro's own buffer on each control input |
| Data input | nosdl_datainv | the inverter that each DIN bit passes (DL = NOT data) |
| Precharge | nosdl_precharge | one PMOS from VDDA to DL or HI |
| Sense amplifier | nosdl_sense | zero-sensitive latch with an output hold latch |
| Write driver | nosdl_wdrv | inverter pair with a tri-stated second stage |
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

The column is drawn (layout/column.py) and signed off on its own by `signoff run signoff/column.toml`: no DRC error, an LVS match, 6.10 um by 157 um (957.6 um2) and 245.1 fF of extracted wiring. Every bench that uses the column simulates its extracted netlist with capacitance, and the other blocks as schematics with junction areas. The cell benches (cell_snm, cell_write) simulate the cell's schematic alone.

The figures below come from the whole sign-off run of CI on commit a06dd23 (named "CI a06dd23"), or from `signoff sim` runs named by their folder under build/signoff/. No circuit changed after a06dd23. Since then column_sense searches the trip point over 0.66 to 0.92 of VDD in six steps instead of seven, which moved the trip point of six samples at typical and fast by 1.1 to 2.2 mV (build/signoff/cs8_typical and cs8_fast). Margins are given as the lowest mean over the corners and the largest sigma, from 30 samples a corner for the cell and 20 for the column. doc/datasheet.rst gives every figure per corner.

| Row | Limit | Figure, worst corner | Netlist | Run | Status |
|---|---|---|---|---|---|
| 64-access pattern, every corner | 0 bit errors | 0 at all five corners | extracted column | CI a06dd23 | met |
| Read access time | at most 7 ns | 6.87 ns at slow, 5.67 to 6.44 ns elsewhere | extracted column | CI a06dd23 | met |
| Read SNM, mean less 4 sigma | at least 80 mV | 151.2 mV mean (fs), 9.71 mV sigma (slow), 112.35 mV | cell schematic | CI a06dd23 | met |
| 1->0 write margin, mean less 4 sigma | at least 100 mV | 182.0 mV mean (slow), 15.9 mV sigma (fast), 118.35 mV | cell schematic with the write driver | CI a06dd23 | met |
| 0->1 write margin, mean less 4 sigma | at least 100 mV | 252.6 mV mean (sf), 16.2 mV sigma (fast), 187.66 mV | cell schematic with the write driver | CI a06dd23 | met |
| Sense margin, mean less 4 sigma | at least 60 mV | 144.55 mV mean, 8.73 mV sigma, 109.62 mV | extracted column | CI a06dd23 | met |
| Read-1 distance, mean less 4 sigma | at least 60 mV | 260.0 mV mean, 10.36 mV sigma, 218.54 mV | extracted column | CI a06dd23 | met |
| All-0 read energy over all-1 read energy (typical) | at most 60% | 83.4% (3.17 pJ over 3.80 pJ) | extracted column | CI a06dd23 | unmet, pending (three attempts) |
| Average energy per access (typical) | at most 1 pJ | 3.56 pJ, the mean read over the published mix (mean write 1.55 pJ) | model, extracted column | m_typ3 | unmet, pending (three attempts) |
| Model against transistors, 64-access energy (typical) | within 10% | 1.2% (212.41 pJ against 209.87 pJ) | model; extracted column | m_typ3; CI a06dd23 | met |
| Model against transistors, 8-access mixed pattern (typical) | within 10% | 0.8% (23.96 pJ against 23.77 pJ) | model; extracted column | m_typ3; mx8 | met |
| Mixed pattern bit errors (typical) | 0 | 0 | extracted column | mx8 | met |
| DOUT held through a write after a read of 0 | at most 100 mV | 9.95 mV at fast | extracted column | CI a06dd23 | met |
| WSB dip outside a row's own writes | at most 50 mV | 0.041 mV at fast | schematic | CI a06dd23 | met |
| Controller edges off the phase table by 0.1 ns | 0 | 0 at every corner | controller in d_cosim | CI a06dd23 | met |
| Controller testbench, failed checks | 0 | 0 | Icarus | lg_bench | met |
| Controller unknown outputs after reset | 0 | 0 | Icarus | lg_reset | met |
| Controller setup and hold slack, 5% derate | at least 0 | 0.399 ns setup (slow), 0.120 ns hold (fast) | OpenROAD, routed | lg_flow | met |
| Controller routing violations | 0 | 0 | OpenROAD, routed | lg_flow | met |
| N+ beyond 20 um of a substrate tie (LU.b) | 0 | 0 | drawn column | CI a06dd23 | met |
| Wide-metal spacing | 0 | 0 | drawn column | CI a06dd23 | met |
| 0->0 over 0->1 write energy (stretch) | at most 20% | 21.7% at fs, 20.2% at typical | extracted column | CI a06dd23 | unmet, pending |
| Array leakage at fast (stretch) | at most 0.5 uA | 3.23 uA | extracted column | CI a06dd23 | unmet, pending |

The lg_ runs were made on the controller's own commit 30f623e, before it was merged. The energy model runs its own column, periphery, decoder and leakage benches at the corner (model/), and its figures are given in the datasheet (doc/datasheet.rst), section 5. The three attempts on the read energy are in the design failure notes (doc/failures.rst), section 4.6.

In CI a06dd23 one macro_pattern run took 28 to 31 min of CPU for its transient (1679 s at typical, 1880 s at slow, 1792 s at fast, 1757 s at sf and 1689 s at fs), on a slower machine than the 18 to 21 min of run v_mp. doc/crossings.rst gives each block's shortest bench at the crossed corners outside CI, and doc/failures.rst every failure met on the way.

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
