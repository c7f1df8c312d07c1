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

RESULTS_TABLE

## 4 Building and testing

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 with its XSPICE d_cosim and Icarus (ivlng) support, Icarus Verilog, Python 3 with pytest and numpy, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | types out the column and macro netlists and builds the controller images for d_cosim |
| `make sim` | runs the whole-macro pattern bench at the typical corner through `signoff sim` |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
