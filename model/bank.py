# ============================================================================
# bank.py    energy of the 64-word bank and its parameter benches
# ============================================================================

"""Energy of a bank access as the sum of the charges that its events draw.

The bank keeps the macro's column events, measured on its own 64-row column,
and has events of its own where its periphery differs: the enables reach
one group of eight rows through a segment whose wire grows with the group's
distance from the control block, an address change moves a predecoded
A[2:0] line, an A[5:3] line or both, and every read runs the replica.
"""

import dataclasses
import json
import math
import pathlib

import numpy as np

from . import benches
from .benches import BenchError, includes, run_deck
from .energy import BITS, COLUMN_EVENTS, Access, bit
from .schedule import ACCESS_NS, pwl

WORDS = 64
GROUP_ROWS = 8
GROUPS = WORDS // GROUP_ROWS
LOW_MASK = GROUP_ROWS - 1

# Periphery events of the bank, per access
PERIPHERY_EVENTS = (
    "pre_n_read",          # PRE_N line with 16 columns
    "pre_n_write",
    "rwlen",               # RWLEN trunk with the gate inputs on it
    "rwlen_first",         # group 0's gate and RWLEN segment
    "rwlen_last",          # group 7's
    "wsen",                # WSEN and WWLEN trunks
    "wwlen",
    "write_first",         # group 0's WSEN and WWLEN gates and segments
    "write_last",          # group 7's
    "replica",             # replica RWL path, RDL, detector, DONE and the SE line
    "wden",                # WDEN line with 16 write drivers
    "row_read",            # selected RWL with 16 cells
    "row_write",           # selected WWL and WSB with 16 cells
    "data_rise",           # one DIN inverter and its DINB wire
    "data_fall",
    "address_bit",         # address inputs, per bit changed
    "address_low",         # an A[2:0] line, when A[2:0] changes
    "address_high",        # an A[5:3] line, when A[5:3] changes
)

# Budget of architecture section 7, in fF, for the events that it names
BUDGET_FF = {
    "replica": 150.0,
    "address_change": 100.0,
    "rwlen_row": 60.0,
    "wsen_wwlen": 60.0,
    "wden": 30.0,
    "dl": 100.0,
}


@dataclasses.dataclass(frozen=True)
class BankParameters:
    vdd: float
    column: dict
    periphery: dict
    leakage_na: float
    dl_ff: float
    window_ns: float = 10.0     # DL floats over P1 and P2 until SEW falls

    def __post_init__(self):
        for group, names in (("column", COLUMN_EVENTS), ("periphery", PERIPHERY_EVENTS)):
            values = getattr(self, group)
            missing = [name for name in names if name not in values]
            if missing:
                raise ValueError(f"{group} parameters missing: {', '.join(missing)}")
            for name in names:
                if not math.isfinite(values[name]):
                    raise ValueError(f"{group} parameter {name} is not a number")
        for name in ("vdd", "leakage_na", "dl_ff"):
            if not math.isfinite(getattr(self, name)) or getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be a positive number")

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=2, sort_keys=True)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                return cls(**json.load(handle))
        except (OSError, ValueError, TypeError) as error:
            raise ValueError(f"cannot read bank parameters from {path}: {error}") from error


# ----------------------------------------------------------------------------
# One access
# ----------------------------------------------------------------------------

def group_of(address):
    return address // GROUP_ROWS


def by_group(periphery, first, last, group):
    """Segment events grow with the group's distance, so they are taken
    between groups 0 and 7 in proportion."""
    share = group / (GROUPS - 1)
    return periphery[first] + share * (periphery[last] - periphery[first])


def address_charge_ff(access, periphery):
    changed = access.address ^ access.address_before
    if not changed:
        return 0.0
    total = periphery["address_bit"] * bin(changed).count("1")
    if changed & LOW_MASK:
        total += periphery["address_low"]
    if changed & ~LOW_MASK:
        total += periphery["address_high"]
    return total


def access_charge_ff(access, parameters):
    """Effective capacitance that a bank access switches, in fF."""
    column = parameters.column
    periphery = parameters.periphery
    group = group_of(access.address)
    total = address_charge_ff(access, periphery)

    if access.write:
        total += periphery["pre_n_write"] + periphery["wsen"] + periphery["wwlen"]
        total += by_group(periphery, "write_first", "write_last", group)
        total += periphery["wden"] + periphery["row_write"]
        for index in range(BITS):
            before, after = bit(access.old, index), bit(access.new, index)
            total += column[f"write{before}{after}"]
            din_before = bit(access.din_before, index)
            if after > din_before:
                total += column["din_rise"] + periphery["data_rise"]
            elif after < din_before:
                total += column["din_fall"] + periphery["data_fall"]
    else:
        total += periphery["pre_n_read"] + periphery["rwlen"] + periphery["replica"]
        total += by_group(periphery, "rwlen_first", "rwlen_last", group)
        total += periphery["row_read"]
        for index in range(BITS):
            held, read = bit(access.old, index), bit(access.new, index)
            if read:
                total += column["read1_hold" if held else "read1_rise"]
            else:
                total += column["read0_fall" if held else "read0_hold"]
    return total


def access_energy_pj(access, parameters):
    return access_charge_ff(access, parameters) * parameters.vdd ** 2 / 1000.0


def stream_energy(accesses, parameters):
    energies = [access_energy_pj(access, parameters) for access in accesses]
    reads = [e for e, a in zip(energies, accesses) if not a.write]
    writes = [e for e, a in zip(energies, accesses) if a.write]
    return {
        "total_pj": sum(energies),
        "read_pj": sum(reads) / len(reads) if reads else 0.0,
        "write_pj": sum(writes) / len(writes) if writes else 0.0,
    }


# ----------------------------------------------------------------------------
# Events of the budget
# ----------------------------------------------------------------------------

def mean_over_groups(periphery, first, last):
    return sum(by_group(periphery, first, last, group) for group in range(GROUPS)) / GROUPS


def budget_events_ff(parameters, accesses):
    """The events of the bank's budget in fF, the address change as its mean
    over the accesses given, then every parameter."""
    periphery = parameters.periphery
    events = {
        "replica": periphery["replica"],
        "address_change": sum(address_charge_ff(a, periphery) for a in accesses) / len(accesses),
        "rwlen_row": (periphery["rwlen"] + periphery["row_read"]
                      + mean_over_groups(periphery, "rwlen_first", "rwlen_last")),
        "wsen_wwlen": (periphery["wsen"] + periphery["wwlen"]
                       + mean_over_groups(periphery, "write_first", "write_last")),
        "wden": periphery["wden"],
        "dl": parameters.dl_ff,
    }
    figures = {f"bank_event_{name}_ff": value for name, value in events.items()}
    figures.update({f"bank_event_{name}_budget_ff": value for name, value in BUDGET_FF.items()})
    figures.update({f"bank_column_{name}_ff": parameters.column[name] for name in COLUMN_EVENTS})
    figures.update({f"bank_periphery_{name}_ff": periphery[name] for name in PERIPHERY_EVENTS})
    return figures


def droop_mv(parameters, cells_holding_one=WORDS - 1):
    """Read-0 DL droop until SEW falls: dV = n * I_leak * t / C_DL."""
    charge_fc = cells_holding_one * parameters.leakage_na * parameters.window_ns * 1e-3
    return 1000.0 * charge_fc / parameters.dl_ff


# ----------------------------------------------------------------------------
# Periphery of the bank, its columns replaced by their pin loads
# ----------------------------------------------------------------------------

SUPPLY_GROUPS = ("pre_n", "rwlen", "wsen", "wwlen", "wden", "replica", "data",
                 "address", "groups", "rows")

BUFFER_GROUPS = {"XBPRE_N": "pre_n", "XBRWLEN": "rwlen", "XBWSEN": "wsen",
                 "XBWWLEN": "wwlen", "XBWDEN": "wden", "XREP": "replica"}
DECODER_GROUPS = {"XPL": "address", "XPG": "address", "XG": "groups", "XR": "rows"}


def statements(text):
    """Lines of a netlist with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subckt_body(text, name):
    lines = statements(text)
    try:
        start = next(i for i, line in enumerate(lines)
                     if line.lower().startswith(f".subckt {name.lower()} "))
    except StopIteration:
        raise BenchError(f"no subcircuit {name} in the netlist") from None
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def supply_names(group):
    return f"VDD_{group.upper()}", f"VDDA_{group.upper()}"


def on_group_supply(words, group):
    vdd, vdda = supply_names(group)
    return [vdd if word == "VDD" else vdda if word == "VDDA" else word for word in words]


def periphery_subckt(bank_text, decoder_text, loads_ff):
    """The bank's own periphery with each block on the supply of its group.

    The decoder's instances are placed inline, so that its predecoders,
    group gates and row drivers each get a supply of their own. HI, which
    the replica's detector draws on, becomes a port, and loads_ff gives each
    column pin's load, once for each column on the line.
    """
    bank_ports, bank_lines = subckt_body(bank_text, "nosdl_bank")
    decoder_ports, decoder_lines = subckt_body(decoder_text, "nosdl_decoder64")
    ports = [port for port in bank_ports
             if port not in ("VDD", "VDDA", "VSS") and not port.startswith("DOUT")]
    supplies = [name for group in SUPPLY_GROUPS for name in supply_names(group)]
    lines = [".subckt nosdl_bank_periphery " + " ".join(ports + ["HI"] + supplies + ["VSS"])]

    placed = {group: 0 for group in SUPPLY_GROUPS}
    for line in bank_lines:
        words = line.split()
        name = words[0].upper()
        if name.startswith("XC"):
            continue
        if name == "XDEC":
            nets = dict(zip(decoder_ports, words[1:-1]))
            for inner in decoder_lines:
                inner_words = inner.split()
                group = next((g for prefix, g in DECODER_GROUPS.items()
                              if inner_words[0].upper().startswith(prefix)), None)
                if inner_words[0].upper().startswith("X") and group is None:
                    raise BenchError(f"decoder netlist: no supply group for {inner_words[0]}")
                body = [nets.get(word, word) for word in inner_words[1:]]
                if group:
                    body = on_group_supply(body, group)
                    placed[group] += 1
                lines.append(" ".join([f"{inner_words[0]}_DEC"] + body))
            continue
        if name.startswith("XD") and name[2:].isdigit():
            group = "data"
        elif name in BUFFER_GROUPS:
            group = BUFFER_GROUPS[name]
        else:
            raise BenchError(f"bank netlist: no supply group for {words[0]}")
        lines.append(" ".join(on_group_supply(words, group)))
        placed[group] += 1
    expected = {"address": 2, "groups": GROUPS, "rows": WORDS, "data": BITS, "replica": 1}
    for group, count in expected.items():
        if placed[group] != count:
            raise BenchError(f"bank netlist: {placed[group]} {group} blocks, expected {count}")

    # Column pin loads
    lines.append(f"CPRE_N PRE_N_BUF VSS {BITS * loads_ff['pre_n']:.4g}f")
    lines.append(f"CSE    SE_BUF    VSS {BITS * loads_ff['se']:.4g}f")
    lines.append(f"CWDEN_N WDEN_N_BUF VSS {BITS * loads_ff['wden_n']:.4g}f")
    for row in range(WORDS):
        for kind in ("RWL", "WWL", "WSB"):
            lines.append(f"C{kind}{row} {kind}{row} VSS {BITS * loads_ff[kind.lower()]:.4g}f")
    for column in range(BITS):
        lines.append(f"CDINB{column} DINB{column} VSS {loads_ff['dinb']:.4g}f")
    lines.append(".ends nosdl_bank_periphery")
    return "\n".join(lines) + "\n"


def periphery_supplies():
    lines = []
    for group in SUPPLY_GROUPS:
        vdd, vdda = supply_names(group)
        lines.append(f"V{vdd} {vdd.lower()} 0 {{vdd}}")
        lines.append(f"V{vdda} {vdda.lower()} 0 {{vdd}}")
    lines.append("VHI hi 0 {vdd}")
    return "\n".join(lines) + "\n"


def periphery_instance(inputs):
    supplies = [name.lower() for group in SUPPLY_GROUPS for name in supply_names(group)]
    return "XPER " + " ".join(inputs + ["hi"] + supplies + ["0"]) + " nosdl_bank_periphery\n"


def group_charge(values, index, group, vdd):
    """Charge of one supply group in one access, VDD and VDDA together, in fF."""
    return (values[f"q{index}_{group}_vdd"] + values[f"q{index}_{group}_vdda"]) / vdd


def charge_measures(index, group, start, stop, supplies=("vdd", "vdda")):
    lines, names = [], []
    for supply in supplies:
        name = f"q{index}_{group}_{supply}"
        node = f"v{supply}_{group}#branch"
        lines.append(f"meas tran {name}_c integ {node} from={start} to={stop}")
        lines.append(f"let {name} = -1e15 * {name}_c")
        names.append(name)
    return lines, names


# ----------------------------------------------------------------------------
# Periphery bench, with the bank's controller
# ----------------------------------------------------------------------------

# Four writes, two in group 0 and two in group 7, then reads of the same
# words, each group read twice at an unchanged address
ENERGY_ACCESSES = (
    (True, 0, 0x0000), (True, 1, 0xFFFF), (True, 62, 0xFFFE), (True, 63, 0x0001),
    (False, 0, 0), (False, 0, 0), (False, 63, 0), (False, 63, 0),
    (False, 1, 0), (False, 62, 0),
)

CONTROL_INPUTS = ([f"a{bit}" for bit in range(6)]
                  + ["pre_n", "rwlen", "sew", "wsen", "wwlen", "wden"])
DATA_INPUTS = [f"din{bit}" for bit in range(BITS)]

FRONT_END = """\
* Clock, reset and the bank's controller in d_cosim, as in the bank benches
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
+      wden_d wwlen_d wsen_d sew_d rwlen_d pre_n_d a5_d a4_d a3_d a2_d a1_d a0_d] ctrl_image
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


def periphery_deck(header, netlist, bank_text, decoder_text, loads_ff, image):
    lines = ["* nosdl bank model, periphery parameter bench", includes(header, netlist),
             f".include {REPLICA}",
             ".option xtrtol=7 reltol=5e-4",
             periphery_subckt(bank_text, decoder_text, loads_ff),
             periphery_supplies(), front_end(image),
             periphery_instance(CONTROL_INPUTS + DATA_INPUTS)]
    stop = 20 + ACCESS_NS * (len(ENERGY_ACCESSES) + 2)
    saved = " ".join(f"v{supply}_{group}#branch" for group in SUPPLY_GROUPS
                     for supply in ("vdd", "vdda"))
    control = [".control", f"save v(window) vhi#branch {saved}",
               f"tran 0.2n {stop:g}n", "meas tran t_start when v(window)=0.6 rise=1"]
    names = []
    for index in range(len(ENERGY_ACCESSES)):
        start, stop = f"from{index}", f"to{index}"
        control.append(f"let {start} = t_start + {index * ACCESS_NS:g}n")
        control.append(f"let {stop} = t_start + {(index + 1) * ACCESS_NS:g}n")
        for group in SUPPLY_GROUPS:
            measures, measured = charge_measures(index, group, start, stop)
            control += measures
            names += measured
        control.append(f"meas tran q{index}_hi_c integ vhi#branch from={start} to={stop}")
        control.append(f"let q{index}_hi = -1e15 * q{index}_hi_c")
        names.append(f"q{index}_hi")
    control.append("print " + " ".join(names))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def periphery_parameters(values, vdd, address):
    """Line events in fF from the periphery bench.

    A write's WSEN fall and WSB rise come at the start of the next access,
    so those lines are summed over the whole list and divided by the
    accesses that switch them. The rows share the decoder's address terms,
    which the decoder bench gives.
    """
    count = len(ENERGY_ACCESSES)

    def charge(index, group):
        return group_charge(values, index, group, vdd)

    def total(group):
        return sum(charge(index, group) for index in range(count))

    def mean(indices, group):
        return sum(charge(i, group) for i in indices) / len(indices)

    writes = [i for i, access in enumerate(ENERGY_ACCESSES) if access[0]]
    reads = [i for i, access in enumerate(ENERGY_ACCESSES) if not access[0]]
    words = [0] + [access[1] for access in ENERGY_ACCESSES]
    changed = [words[i] ^ words[i + 1] for i in range(count)]
    quiet = [i for i in range(count) if not changed[i]]
    quiet_reads = [i for i in reads if not changed[i] and i - 1 in reads]

    def in_group(indices, group):
        return [i for i in indices if group_of(ENERGY_ACCESSES[i][1]) == group]

    first_reads, last_reads = in_group(quiet_reads, 0), in_group(quiet_reads, GROUPS - 1)
    first_writes, last_writes = in_group(writes, 0), in_group(writes, GROUPS - 1)
    if not (first_reads and last_reads and first_writes and last_writes):
        raise BenchError("bank periphery bench: each end group needs a quiet read and a write")

    idle_data = mean(reads, "data")
    idle_address = mean(quiet, "address")
    row_read = mean(quiet_reads, "rows")
    decoder = sum(address_charge_ff(access_of(ENERGY_ACCESSES, i), address) for i in range(count))
    row_write = (total("rows") + total("address") - len(reads) * row_read - decoder
                 - count * idle_address) / len(writes)
    replica = (total("replica") + sum(values[f"q{i}_hi"] / vdd for i in range(count))) / len(reads)

    events = {
        "pre_n_read": mean(reads, "pre_n") + idle_data + idle_address,
        "pre_n_write": mean(writes, "pre_n") + idle_data + idle_address,
        "rwlen": total("rwlen") / len(reads),
        "rwlen_first": mean(first_reads, "groups"),
        "rwlen_last": mean(last_reads, "groups"),
        "wsen": total("wsen") / len(writes),
        "wwlen": total("wwlen") / len(writes),
        "write_first": mean(first_writes, "groups"),
        "write_last": mean(last_writes, "groups"),
        "replica": replica,
        "wden": total("wden") / len(writes),
        "row_read": row_read,
        "row_write": row_write,
    }

    # DIN: word 1 raises 16 bits, word 63 (0001 after FFFE) raises 1 and drops 15
    events["data_rise"] = (charge(1, "data") - idle_data) / 16
    events["data_fall"] = (charge(3, "data") - idle_data - events["data_rise"]) / 15
    return events


def access_of(listing, index):
    """An access of a list of (write, word, data) from the word before it."""
    before = listing[index - 1][1] if index else 0
    write, word, _ = listing[index]
    return Access(write, bin(word ^ before).count("1"), 0, 0, 0, word, before)


# ----------------------------------------------------------------------------
# Decoder bench
# ----------------------------------------------------------------------------

# Each address is held for half an access with every enable off. The list
# changes A[2:0] alone, A[5:3] alone and both, by one to six bits, and
# repeats give the idle charge.
DECODER_ADDRESSES = (0, 0, 1, 9, 15, 63, 56, 7, 7, 48, 54, 38, 37, 37)
DECODER_STEP_NS = 10.0


def decoder_deck(header, netlist, bank_text, decoder_text, loads_ff):
    lines = ["* nosdl bank model, decoder parameter bench", includes(header, netlist),
             f".include {REPLICA}",
             periphery_subckt(bank_text, decoder_text, loads_ff), periphery_supplies(),
             "VBENCH vbench 0 {vdd}", "XLOW low vbench 0 sg13g2_tielo"]
    start = 10.0
    for bit in range(6):
        changes = [(start + DECODER_STEP_NS * index, address >> bit & 1)
                   for index, address in enumerate(DECODER_ADDRESSES)]
        lines.append(f"VA{bit} a{bit}_src 0 {pwl(f'A{bit}', changes)}")
        lines.append(f"XA{bit} a{bit} a{bit}_src vbench 0 sg13g2_buf_1")
    lines.append(periphery_instance([f"a{bit}" for bit in range(6)] + ["low"] * 6
                                    + ["low"] * BITS))
    stop = start + DECODER_STEP_NS * len(DECODER_ADDRESSES) + 1
    control = [".control", "save " + " ".join(f"v{supply}_{group}#branch"
                                              for group in ("address", "rows")
                                              for supply in ("vdd", "vdda")),
               f"tran 0.2n {stop:g}n"]
    names = []
    for index in range(len(DECODER_ADDRESSES)):
        t0 = start + DECODER_STEP_NS * index
        for group in ("address", "rows"):
            measures, measured = charge_measures(index, group, f"{t0:g}n",
                                                 f"{t0 + DECODER_STEP_NS:g}n")
            control += measures
            names += measured
    control.append("print " + " ".join(names))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def decoder_parameters(values, vdd):
    """Address terms by least squares: a per bit changed, and one for an
    A[2:0] and one for an A[5:3] line that moves."""
    previous = (0,) + DECODER_ADDRESSES[:-1]
    charges = [(group_charge(values, i, "address", vdd) + group_charge(values, i, "rows", vdd))
               for i in range(len(DECODER_ADDRESSES))]
    idle = [q for q, a, b in zip(charges, DECODER_ADDRESSES, previous) if a == b]
    if not idle:
        raise BenchError("bank decoder bench: no step at an unchanged address")
    rows, targets = [], []
    for q, a, b in zip(charges, DECODER_ADDRESSES, previous):
        if a != b:
            changed = a ^ b
            rows.append([bin(changed).count("1"), float(bool(changed & LOW_MASK)),
                         float(bool(changed & ~LOW_MASK))])
            targets.append(q - sum(idle) / len(idle))
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < 3:
        raise BenchError("bank decoder bench: the address steps do not separate the terms")
    (per_bit, low, high), *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    return {"address_bit": float(per_bit), "address_low": float(low), "address_high": float(high)}


# ----------------------------------------------------------------------------
# All benches at the corner
# ----------------------------------------------------------------------------

# The bank's column lines and their buffers. The precharge and the write
# drivers' enable each wait for the other's line.
LINE_BUFFERS = {
    "PRE_N": ("nosdl_ctrlbuf_precharge", "pre_n_in wden_n_drv"),
    "SE": ("nosdl_ctrlbuf_strong", "se_in"),
    "WDEN_N": ("nosdl_ctrlbuf_wden", "wden_in pre_n_drv"),
}

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANK = ROOT / "cells" / "nosdl_bank.spice"
DECODER = ROOT / "cells" / "nosdl_decoder64.spice"
REPLICA = ROOT / "cells" / "nosdl_replica.spice"
IMAGE = ROOT / "build" / "rtl" / "nosdl_bank_energy.vvp"


def measure_parameters(folder, header, netlist, vdd):
    if not IMAGE.exists():
        raise BenchError(f"controller image {IMAGE} is not built")
    bank_text, decoder_text = BANK.read_text(), DECODER.read_text()

    deck, names = benches.leakage_deck(header, netlist)
    leakage = run_deck(folder, "leakage", deck, names)["leakage_na"]

    deck, names = benches.column_deck(header, netlist, WORDS, "nosdl_column64",
                                      sense_window=True, line_buffers=LINE_BUFFERS)
    column, loads, dl_ff = benches.column_parameters(
        run_deck(folder, "column", deck, names), vdd)

    deck, names = decoder_deck(header, netlist, bank_text, decoder_text, loads)
    periphery = decoder_parameters(run_deck(folder, "decoder", deck, names), vdd)

    deck, names = periphery_deck(header, netlist, bank_text, decoder_text, loads, IMAGE)
    periphery.update(periphery_parameters(run_deck(folder, "periphery", deck, names),
                                          vdd, periphery))

    return BankParameters(vdd=vdd, column=column, periphery=periphery,
                          leakage_na=leakage, dl_ff=dl_ff), loads
