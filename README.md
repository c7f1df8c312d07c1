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

Every figure below comes from a schematic simulation (junction areas and estimated wire loads, no layout yet). Two runs made them: the whole `signoff run` of CI on commit 0fc627c, and `signoff sim` runs of one bench at one corner after the cell's P2 was lengthened to 0.30 um (commit 3d15514). The table names the run of each figure. Margins are given as the lowest mean over the corners, with the largest sigma, from 30 samples a corner for the cell and 20 for the column.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| 64-access pattern, typical | 0 bit errors | 0 | CI run; signoff sim after the P2 change | met |
| 64-access pattern, every corner | 0 bit errors | 0 at typical, fast, sf and fs after the P2 change; before it 0 at typical and fs, 256 at fast and sf; slow not rerun after it | CI run; signoff sim | pending |
| Read access time (slow, 1.08 V, -40 C) | at most 7 ns | 5.79 ns at slow, 5.27 to 5.56 ns elsewhere | CI run | met on the schematic |
| Read SNM, mean less 4 sigma | at least 80 mV | 149.2 mV mean (fs), 9.3 mV sigma (slow), 112 mV | CI run | met |
| 1->0 write margin, mean less 4 sigma | at least 100 mV | 152.9 mV mean (slow), 19.3 mV sigma (fast), 75.8 mV | CI run, before the P2 change | unmet, pending |
| Sense margin, mean less 4 sigma | at least 60 mV | 228.8 mV mean (slow), 18.2 mV sigma (fast), 156 mV, with 2 of 20 samples at fs not run to the end | CI run | pending (fs) |
| Read-0 distance, mean less 4 sigma | at least 60 mV | 294.5 mV mean (slow), 19.8 mV sigma (typical), 215 mV | CI run | pending (fs) |
| Read-1 distance, mean less 4 sigma | at least 60 mV | 230.4 mV mean (slow), 23.1 mV sigma (typical), 138 mV | CI run | pending (fs) |
| All-0 read energy over all-1 read energy (typical) | at most 60% | 59.1% (0.711 pJ over 1.203 pJ) | CI run; signoff sim after the P2 change | met |
| Average energy per access (model) | at most 1 pJ | model not built | none | pending |
| Model against transistors, 64-access energy | within 10% | model not built; 77.1 pJ on the transistors at typical | signoff sim after the P2 change | pending |
| 0->0 over 0->1 write energy (stretch) | at most 20% | 3.4% at typical | signoff sim | met |
| Array leakage at fast (stretch) | at most 0.5 uA | 5.6 uA | CI run | unmet, pending |
| Controller bench, reset test, flow, layout rules | as specified | not built | none | pending |

The first CI run (commit 0fc627c) took 87 min of wall time on 8 cores and ended SIGNOFF FAIL, because its pending list did not yet name the rows that it showed unmet (the list now does). One macro_pattern run took 25 min of CPU at typical and 64 to 85 min at slow.

signoff/pending lists every row, part and fault of the specification that is not met or not built yet, with its reason.

## 4 Building and testing

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 with its XSPICE d_cosim and Icarus (ivlng) support, Icarus Verilog, Python 3 with pytest, numpy and the klayout module, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | types out the column and macro netlists and builds the controller images for d_cosim |
| `make sim` | runs the whole-macro pattern bench at the typical corner through `signoff sim` |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
