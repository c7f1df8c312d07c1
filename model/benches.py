# ============================================================================
# benches.py    parameter benches of the energy model
# ============================================================================

import math
import os
import pathlib
import re
import subprocess

from .energy import BITS, WORDS, Parameters
from .schedule import ACCESS_NS, PHASE_NS, Step, pin_levels, pwl, start_ns

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|unable to open|no such command|"
                    r"meas\w*\s.*failed", re.I)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

def parse_values(text, names, deck="deck"):
    """The named values that a deck printed as 'name = number'."""
    for line in text.splitlines():
        if _ERROR.search(line):
            raise BenchError(f"{deck}: ngspice reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = math.nan
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: no value printed for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{deck}: value not a number for {', '.join(bad)}")
    return values


def run_deck(folder, name, text, names):
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return parse_values(output, names, name)


def includes(header, netlist):
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    return f".include {header}\n.include {netlist}\n.include {stdcells}\n"


def measure_charge(name, current, start, stop, into_pin=False):
    """Charge over a window in fC, drawn from a supply or passed into a pin.

    A supply's branch current is negative while it delivers, and an
    ammeter's is positive from its first node to its second.
    """
    scale = "1e15" if into_pin else "-1e15"
    return (f"meas tran {name}_c integ {current} from={start:g}n to={stop:g}n\n"
            f"let {name} = {scale} * {name}_c\n")


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

# Row 0 is the measured cell. Row 1 takes the writes that change DIN, so
# each write transition is also measured with DIN unchanged.
COLUMN_STEPS = (
    ("settle",      Step(False, 0)),
    ("read0_hold",  Step(False, 0)),
    ("write00",     Step(True, 0, 0)),
    ("write01_din", Step(True, 1, 1)),
    ("write01",     Step(True, 0, 1)),
    ("write11",     Step(True, 0, 1)),
    ("read1_rise",  Step(False, 0)),
    ("read1_hold",  Step(False, 0)),
    ("write10_din", Step(True, 1, 0)),
    ("write10",     Step(True, 0, 0)),
    ("read0_fall",  Step(False, 0)),
)

COLUMN_PINS = ("PRE_N", "SE", "WDEN_N", "DINB", "RWL0", "WWL0", "WSB0",
               "RWL1", "WWL1", "WSB1")

# Lines that reach the column through the macro's line buffers, with the
# buffer's inputs. WDEN_N is made from WDEN and PRE_N.
LINE_BUFFERS = {
    "PRE_N": ("nosdl_ctrlbuf_columns", "pre_n_in"),
    "SE": ("nosdl_ctrlbuf_strong", "se_in"),
    "WDEN_N": ("nosdl_ctrlbuf_wden", "wden_in pre_n_in"),
}

# Pin charge of one extracted column on each line at typical, for the other
# 15 columns on the line buffer
OTHER_COLUMN_FF = {"PRE_N": 2.2, "SE": 2.4, "WDEN_N": 4.8}


def _index(label):
    return [name for name, _ in COLUMN_STEPS].index(label)


def subckt_ports(name):
    """Port list of a generated block, from its committed netlist."""
    text = (pathlib.Path(__file__).resolve().parent.parent / "cells" / f"{name}.spice").read_text()
    joined = text.replace("\n+", " ")
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise BenchError(f"no subcircuit {name} in cells/{name}.spice")


def column_deck(header, netlist, rows=WORDS, subckt="nosdl_column", sense_window=False,
                line_buffers=None):
    steps = [step for _, step in COLUMN_STEPS]
    levels = pin_levels(steps, rows, sense_window)
    lines = ["* nosdl model, column parameter bench", includes(header, netlist)]
    lines += [".csparam vsupply = {vdd}", "VVDD   vdd    0 {vdd}", "VVDDA  vdda   0 {vdd}",
              "VBENCH vbench 0 {vdd}", ""]

    # Measured pins, each through a kit buffer and an ammeter. PRE_N, SE and
    # WDEN_N come through the macro's own line buffers with the other 15
    # columns on the line, because the order of their edges sets a crowbar
    # current: the precharge turns on a stage before the write drivers turn
    # off at the end of a write.
    line_buffers = line_buffers or LINE_BUFFERS
    levels["WDEN"] = [(time, 1 - level) for time, level in levels["WDEN_N"]]
    for pin in COLUMN_PINS:
        node = pin.lower()
        if pin in line_buffers:
            continue
        lines.append(f"V{node}_src {node}_src 0 {pwl(pin, levels[pin])}")
        lines.append(f"X{node}_buf {node}_drv {node}_src vbench 0 sg13g2_buf_2")
        lines.append(f"V{node}_meter {node}_drv {node} 0")
    for pin in ("PRE_N", "SE", "WDEN"):
        node = pin.lower()
        lines.append(f"V{node}_src {node}_src 0 {pwl(pin, levels[pin])}")
        lines.append(f"X{node}_in {node}_in {node}_src vbench 0 sg13g2_buf_2")
    for pin, (buffer, inputs) in line_buffers.items():
        node = pin.lower()
        lines.append(f"X{node}_line {inputs} {node}_drv vline 0 {buffer}")
        lines.append(f"C{node}_others {node}_drv 0 {15 * OTHER_COLUMN_FF[pin]:g}f")
        lines.append(f"V{node}_meter {node}_drv {node} 0")
    lines += ["VLINE vline 0 {vdd}",
              "XLOW  low  vbench 0 sg13g2_tielo", "XHIGH high vbench 0 sg13g2_tiehi", ""]

    def row_pin(kind, row):
        return f"{kind}{row}".lower() if row < 2 else ("high" if kind == "WSB" else "low")

    # Pins by name, in the order of the column's own port list
    named = {"HI": "hi", "PRE_N": "pre_n", "SE": "se", "WDEN_N": "wden_n", "DINB": "dinb",
             "DOUT": "dout", "VDD": "vdd", "VDDA": "vdda", "VSS": "0"}
    for row in range(rows):
        for kind in ("RWL", "WWL", "WSB"):
            named[f"{kind}{row}"] = row_pin(kind, row)
    pins = [named[port] for port in subckt_ports(subckt)]
    lines.append("XCOL " + " ".join(pins) + f" {subckt}")
    lines.append("XLOAD q dout vbench 0 sg13g2_buf_1")
    for row in range(rows):
        lines.append(f".ic v(xcol.xcell{row}_a)=0 v(xcol.xcell{row}_b)={{vdd}}")

    stop = start_ns(len(steps)) + 5
    control = [".control", "save vvdd#branch vvdda#branch v(xcol.dl)"]
    control += [f"+ v{pin.lower()}_meter#branch" for pin in COLUMN_PINS]
    control.append(f"tran 0.05n {stop:g}n")
    names = []
    for index, (label, _) in enumerate(COLUMN_STEPS):
        t0 = start_ns(index)
        for supply in ("vdd", "vdda"):
            control.append(measure_charge(f"q_{label}_{supply}", f"v{supply}#branch",
                                          t0, t0 + ACCESS_NS))
            names.append(f"q_{label}_{supply}")

    # Pin charges over each pin's rise, from the read of 0 and the writes
    read, write = start_ns(_index("read0_hold")), start_ns(_index("write00"))
    fall = start_ns(_index("write10_din"))
    se_rise = read + (1.5 if sense_window else 2) * PHASE_NS
    windows = {
        "PRE_N": (read + PHASE_NS, read + 3 * PHASE_NS),
        "RWL0": (read + PHASE_NS, read + 2 * PHASE_NS),
        "SE": (se_rise, read + 3 * PHASE_NS),
        "WDEN_N": (write + 2 * PHASE_NS, write + ACCESS_NS),
        "WWL0": (write + PHASE_NS, write + 3 * PHASE_NS),
        "WSB0": (write + ACCESS_NS, write + ACCESS_NS + PHASE_NS),
        "DINB": (fall, fall + PHASE_NS),
    }
    for pin, (begin, end) in windows.items():
        name = f"pin_{pin.lower()}"
        control.append(measure_charge(name, f"v{pin.lower()}_meter#branch", begin, end,
                                      into_pin=True))
        names.append(name)

    # DL and its sense node, from the read of 1: the restore in P3 over the
    # DL swing at the end of P2
    hold = start_ns(_index("read1_hold"))
    control.append(f"meas tran dl_low find v(xcol.dl) at={hold + 3 * PHASE_NS:g}n")
    control.append(measure_charge("q_restore", "vvdda#branch", hold + 3 * PHASE_NS,
                                  hold + ACCESS_NS))
    control.append("let dl_ff = q_restore / (vsupply - dl_low)")
    names += ["dl_low", "q_restore", "dl_ff"]

    control.append("print " + " ".join(names))
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", names


# ----------------------------------------------------------------------------
# Periphery
# ----------------------------------------------------------------------------

# Supply group of each block of the macro, by instance name
def supply_group(instance):
    if instance.startswith("XB"):
        return instance[2:].lower()
    return {"XA": "address", "XR": "rows", "XD": "data"}[instance[:2]]


GROUPS = ("pre_n", "rwlen", "se", "wsen", "wwlen", "wden", "address", "rows", "data")


def periphery_subckt(macro_text, loads_ff):
    """The macro's own periphery, its columns replaced by their pin loads.

    Every block keeps its instance line from the macro netlist, with its VDD
    moved to a supply of its group so that each group's charge is measured
    on its own. loads_ff gives each column pin's load, once for each column
    on the line.
    """
    lines = [f".subckt nosdl_periphery A0 A1 A2 A3 PRE_N RWLEN SE WSEN WWLEN WDEN "
             + " ".join(f"DIN{bit}" for bit in range(BITS)) + " "
             + " ".join(f"VDD_{group.upper()}" for group in GROUPS) + " VSS"]
    blocks = 0
    for line in macro_text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or words[0].startswith("XC"):
            continue
        group = supply_group(words[0])
        if words[-3] != "VDD":
            raise BenchError(f"macro netlist: {words[0]} has no VDD port before VSS")
        words[-3] = f"VDD_{group.upper()}"
        lines.append(" ".join(words))
        blocks += 1
    if blocks != 6 + 4 + WORDS + BITS:
        raise BenchError(f"macro netlist: {blocks} periphery blocks, expected {6 + 4 + WORDS + BITS}")

    # Column pin loads
    lines.append(f"CPRE_N PRE_N_BUF VSS {WORDS * loads_ff['pre_n']:.4g}f")
    lines.append(f"CSE    SE_BUF    VSS {WORDS * loads_ff['se']:.4g}f")
    lines.append(f"CWDEN_N WDEN_N_BUF VSS {WORDS * loads_ff['wden_n']:.4g}f")
    for row in range(WORDS):
        for kind in ("RWL", "WWL", "WSB"):
            value = BITS * loads_ff[kind.lower()]
            lines.append(f"C{kind}{row} {kind}{row} VSS {value:.4g}f")
    for column in range(BITS):
        lines.append(f"CDINB{column} DINB{column} VSS {loads_ff['dinb']:.4g}f")
    lines.append(".ends nosdl_periphery")
    return "\n".join(lines) + "\n"


def periphery_supplies():
    return "\n".join(f"VVDD_{group.upper()} vdd_{group} 0 {{vdd}}" for group in GROUPS) + "\n"


def periphery_instance(inputs):
    ports = inputs + [f"vdd_{group}" for group in GROUPS] + ["0"]
    return "XPER " + " ".join(ports) + " nosdl_periphery\n"


CONTROL_INPUTS = ["a0", "a1", "a2", "a3", "pre_n", "rwlen", "se", "wsen", "wwlen", "wden"]
DATA_INPUTS = [f"din{bit}" for bit in range(BITS)]

# The energy access list: four writes, then reads of words 0, 0, 1, 1, 2, 3
ENERGY_ACCESSES = (
    (True, 0, 0x0000), (True, 1, 0xFFFF), (True, 2, 0xFFFE), (True, 3, 0x0001),
    (False, 0, 0), (False, 0, 0), (False, 1, 0), (False, 1, 0),
    (False, 2, 0), (False, 3, 0),
)

FRONT_END = """\
* Clock, reset and the controller in d_cosim, as in the macro benches
VBENCH vbench 0 {vdd}
VCLK   clk_src 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
VRST   rst_src 0 pwl(0 0 11n 0 11.1n {vdd})
XCLK   clk_pin clk_src vbench 0 sg13g2_buf_1
XRST   rst_pin rst_src vbench 0 sg13g2_buf_1
AEDGE [clk_pin rst_pin] [clk_d rst_d] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model ctrl_image d_cosim simulation="ivlng" sim_args=["@IMAGE@"]
ACTRL [rst_d clk_d]
+     [done_d window_d
+      din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+      din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+      wden_d wwlen_d wsen_d se_d rwlen_d pre_n_d a3_d a2_d a1_d a0_d] ctrl_image
.model back_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""


def front_end(image):
    names = ["window"] + CONTROL_INPUTS + DATA_INPUTS
    text = FRONT_END.replace("@IMAGE@", str(image))
    text += "ABACK [" + " ".join(f"{name}_d" for name in names) + "]\n"
    text += "+     [" + " ".join(f"{name}_a" for name in names) + "] back_bridge\n"
    for name in names:
        text += f"X{name.upper()} {name} {name}_a vbench 0 sg13g2_buf_1\n"
    return text


def periphery_deck(header, netlist, macro_text, loads_ff, image):
    lines = ["* nosdl model, periphery parameter bench", includes(header, netlist),
             ".option xtrtol=7 reltol=1e-3", periphery_subckt(macro_text, loads_ff),
             periphery_supplies(), front_end(image),
             periphery_instance(CONTROL_INPUTS + DATA_INPUTS)]
    stop = 20 + ACCESS_NS * (len(ENERGY_ACCESSES) + 2)
    control = [".control", "save v(window) " + " ".join(f"vvdd_{g}#branch" for g in GROUPS),
               f"tran 0.2n {stop:g}n",
               "meas tran t_start when v(window)=0.6 rise=1"]
    names = []
    for index in range(len(ENERGY_ACCESSES)):
        control.append(f"let from{index} = t_start + {index * ACCESS_NS:g}n")
        control.append(f"let to{index} = t_start + {(index + 1) * ACCESS_NS:g}n")
        for group in GROUPS:
            name = f"q{index}_{group}"
            control.append(f"meas tran {name}_c integ vvdd_{group}#branch from=from{index} to=to{index}")
            control.append(f"let {name} = -1e15 * {name}_c")
            names.append(name)
    control.append("print " + " ".join(names))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


# ----------------------------------------------------------------------------
# Decoder
# ----------------------------------------------------------------------------

# Each address is held for one access time with every enable off. Repeats
# give the idle charge.
DECODER_ADDRESSES = (0, 0, 1, 3, 7, 15, 0, 5, 10, 10, 11, 4, 6, 9, 9, 8)


def decoder_deck(header, netlist, macro_text, loads_ff):
    lines = ["* nosdl model, decoder parameter bench", includes(header, netlist),
             periphery_subckt(macro_text, loads_ff), periphery_supplies(),
             "VBENCH vbench 0 {vdd}", "XLOW low vbench 0 sg13g2_tielo"]
    for bit in range(4):
        changes = [(start_ns(index), address >> bit & 1)
                   for index, address in enumerate(DECODER_ADDRESSES)]
        lines.append(f"VA{bit} a{bit}_src 0 {pwl(f'A{bit}', changes)}")
        lines.append(f"XA{bit} a{bit} a{bit}_src vbench 0 sg13g2_buf_1")
    inputs = [f"a{bit}" for bit in range(4)] + ["low"] * 6 + ["low"] * BITS
    lines.append(periphery_instance(inputs))
    stop = start_ns(len(DECODER_ADDRESSES)) + 2
    control = [".control", "save " + " ".join(f"vvdd_{g}#branch" for g in ("address", "rows")),
               f"tran 0.5n {stop:g}n"]
    names = []
    for index in range(len(DECODER_ADDRESSES)):
        t0 = start_ns(index)
        for group in ("address", "rows"):
            name = f"q{index}_{group}"
            control.append(measure_charge(name, f"vvdd_{group}#branch", t0, t0 + ACCESS_NS))
            names.append(name)
    control.append("print " + " ".join(names))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


# ----------------------------------------------------------------------------
# Cell leakage into DL
# ----------------------------------------------------------------------------

def leakage_deck(header, netlist):
    text = f"""* nosdl model, leakage of a cell holding 1 into a precharged DL
{includes(header, netlist)}
VDL   dl   0 {{vdd}}
VVDDA vdda 0 {{vdd}}
VWSB  wsb  0 {{vdd}}
XCELL dl 0 0 wsb vdda 0 nosdl_cell
.ic v(xcell.a)={{vdd}} v(xcell.b)=0
.control
save vdl#branch
tran 0.05n 30n
meas tran i_dl avg vdl#branch from=10n to=30n
let leakage_na = -1e9 * i_dl
print leakage_na
.endc
.end
"""
    return text, ["leakage_na"]


# ----------------------------------------------------------------------------
# Parameters from the measured charges
# ----------------------------------------------------------------------------

def column_parameters(values, vdd):
    """Column events and pin loads in fF, from the column bench's charges."""
    def access(label):
        return (values[f"q_{label}_vdd"] + values[f"q_{label}_vdda"]) / vdd

    events = {label: access(label) for label in
              ("read0_hold", "read0_fall", "read1_hold", "read1_rise",
               "write00", "write01", "write10", "write11")}
    events["din_rise"] = access("write01_din") - access("write01")
    events["din_fall"] = access("write10_din") - access("write10")
    loads = {pin: values[f"pin_{pin}"] / vdd for pin in ("pre_n", "se", "wden_n", "dinb")}
    loads.update({kind: values[f"pin_{kind}0"] / vdd for kind in ("rwl", "wwl", "wsb")})
    return events, loads, values["dl_ff"]


def periphery_parameters(values, vdd, address):
    """Line events in fF from the periphery bench.

    A write's WSEN fall and WSB rise come at the start of the next access,
    so every line's charge is summed over the whole list and divided by the
    accesses that switch it. The rows share the decoder's address terms,
    which are taken out with the decoder bench's figures.
    """
    count = len(ENERGY_ACCESSES)

    def charge(index, group):
        return values[f"q{index}_{group}"] / vdd

    def total(group):
        return sum(charge(index, group) for index in range(count))

    writes = [i for i, access in enumerate(ENERGY_ACCESSES) if access[0]]
    reads = [i for i, access in enumerate(ENERGY_ACCESSES) if not access[0]]
    addresses = [0] + [access[1] for access in ENERGY_ACCESSES]
    changed = [bin(addresses[i] ^ addresses[i + 1]).count("1") for i in range(count)]

    # Reads at an unchanged address after a read, with no write's WSB rise
    quiet_reads = [i for i in reads if not changed[i] and i - 1 in reads]
    quiet = [i for i in range(count) if not changed[i]]
    if not quiet_reads:
        raise BenchError("periphery bench: no read at an unchanged address after a read")

    def mean(indices, group):
        return sum(charge(i, group) for i in indices) / len(indices)

    idle_data = mean(reads, "data")
    idle_address = mean(quiet, "address")
    row_read = mean(quiet_reads, "rows")
    decoder = sum(address["address_bit"] * n + address["address_change"]
                  for n in changed if n)
    row_write = (total("rows") + total("address") - len(reads) * row_read - decoder
                 - count * idle_address) / len(writes)

    events = {
        "pre_n_read": mean(reads, "pre_n") + idle_data + idle_address,
        "pre_n_write": mean(writes, "pre_n") + idle_data + idle_address,
        "rwlen": total("rwlen") / len(reads), "se": total("se") / len(reads),
        "wsen": total("wsen") / len(writes), "wwlen": total("wwlen") / len(writes),
        "wden": total("wden") / len(writes),
        "row_read": row_read, "row_write": row_write,
    }

    # DIN: word 1 raises 16 bits, word 3 (0001 after FFFE) raises 1 and drops 15
    events["data_rise"] = (charge(1, "data") - idle_data) / 16
    events["data_fall"] = (charge(3, "data") - idle_data - events["data_rise"]) / 15
    return events


def decoder_parameters(values, vdd):
    """Address terms, a per changed bit and b per change, by least squares."""
    import numpy as np

    previous = (0,) + DECODER_ADDRESSES[:-1]
    changed = [bin(a ^ b).count("1") for a, b in zip(DECODER_ADDRESSES, previous)]
    charges = [(values[f"q{i}_address"] + values[f"q{i}_rows"]) / vdd
               for i in range(len(DECODER_ADDRESSES))]
    idle = [q for q, n in zip(charges, changed) if n == 0]
    moves = [(q - sum(idle) / len(idle), n) for q, n in zip(charges, changed) if n]
    if not idle or len({n for _, n in moves}) < 2:
        raise BenchError("decoder bench: too few distinct address changes")
    matrix = np.array([[n, 1.0] for _, n in moves])
    target = np.array([q for q, _ in moves])
    (per_bit, per_change), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return {"address_bit": float(per_bit), "address_change": float(per_change)}
