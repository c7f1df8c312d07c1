# ============================================================================
# energy.py    energy of one access from per-event charges
# ============================================================================

"""Energy of an access as the sum of the charges that its events draw.

Every parameter is an effective capacitance in fF, the charge that one event
draws from VDD and VDDA divided by the supply, so an event costs
C * swing * VDD with a full swing. Each parameter bench measures the charge
of one event within its own 20 ns access, so leakage over the access is part
of the parameter.
"""

import dataclasses
import json
import math

WORDS = 16
BITS = 16

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Column events, one column, per access
COLUMN_EVENTS = (
    "read0_hold",    # read 0, DOUT was 0
    "read0_fall",    # read 0, DOUT was 1
    "read1_hold",    # read 1, DOUT was 1
    "read1_rise",    # read 1, DOUT was 0
    "write00",       # the four write transitions, DIN unchanged
    "write01",
    "write10",
    "write11",
    "din_rise",      # write driver input when its DIN bit rises
    "din_fall",
)

# Periphery lines, the whole macro, per access
PERIPHERY_EVENTS = (
    "pre_n_read",    # PRE_N line with 16 columns' precharge and driver gates
    "pre_n_write",
    "rwlen",         # enable lines with 16 row driver inputs
    "wsen",
    "wwlen",
    "se",            # SE line with 16 sense amplifiers
    "wden",          # WDEN line with 16 write drivers
    "row_read",      # selected row's RWL with 16 cells
    "row_write",     # selected row's WWL and WSB with 16 cells
    "data_rise",     # one DIN inverter and its DINB wire, DIN bit rises
    "data_fall",
    "address_bit",   # address lines and decoder, per address bit changed
    "address_change",  # decoder, per access whose address changes
)


@dataclasses.dataclass(frozen=True)
class Parameters:
    vdd: float
    column: dict
    periphery: dict
    leakage_na: float        # one cell holding 1 into a precharged DL
    dl_ff: float             # DL and the sense amplifier's DL-side node
    p1_ns: float = 5.0

    def __post_init__(self):
        for group, names in (("column", COLUMN_EVENTS),
                             ("periphery", PERIPHERY_EVENTS)):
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
                fields = json.load(handle)
            return cls(**fields)
        except (OSError, ValueError, TypeError) as error:
            raise ValueError(f"cannot read parameters from {path}: {error}") from error


# ----------------------------------------------------------------------------
# One access
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Access:
    """One access with the state that its energy depends on.

    For a read, new is the word read and old the word that DOUT held. For a
    write, old is the word stored before and new the word written, and
    din_before the DIN register before the access. address and
    address_before are the word addressed and the one before it.
    """
    write: bool
    address_bits_changed: int
    old: int
    new: int
    din_before: int = 0
    address: int = 0
    address_before: int = 0


def bit(word, index):
    return word >> index & 1


def access_charge_ff(access, parameters):
    """Effective capacitance that an access switches, in fF."""
    column = parameters.column
    periphery = parameters.periphery
    total = 0.0

    # Address lines and decoder
    if access.address_bits_changed:
        total += periphery["address_change"]
        total += periphery["address_bit"] * access.address_bits_changed

    if access.write:
        total += periphery["pre_n_write"] + periphery["wsen"] + periphery["wwlen"]
        total += periphery["wden"] + periphery["row_write"]
        for index in range(BITS):
            before, after = bit(access.old, index), bit(access.new, index)
            total += column[f"write{before}{after}"]
            din_before, din_after = bit(access.din_before, index), after
            if din_after > din_before:
                total += column["din_rise"] + periphery["data_rise"]
            elif din_after < din_before:
                total += column["din_fall"] + periphery["data_fall"]
    else:
        total += periphery["pre_n_read"] + periphery["rwlen"] + periphery["se"]
        total += periphery["row_read"]
        for index in range(BITS):
            held, read = bit(access.old, index), bit(access.new, index)
            if read:
                total += column["read1_hold" if held else "read1_rise"]
            else:
                total += column["read0_fall" if held else "read0_hold"]
    return total


def access_energy_pj(access, parameters):
    """E = C * V * V, with C in fF, so fJ / 1000 gives pJ."""
    return access_charge_ff(access, parameters) * parameters.vdd ** 2 / 1000.0


# ----------------------------------------------------------------------------
# Streams
# ----------------------------------------------------------------------------

def stream_energy(accesses, parameters):
    """Total energy, and the mean read and mean write, in pJ."""
    energies = [access_energy_pj(access, parameters) for access in accesses]
    reads = [e for e, a in zip(energies, accesses) if not a.write]
    writes = [e for e, a in zip(energies, accesses) if a.write]
    return {
        "total_pj": sum(energies),
        "read_pj": sum(reads) / len(reads) if reads else 0.0,
        "write_pj": sum(writes) / len(writes) if writes else 0.0,
    }


def energy_per_access_pj(energy):
    """The larger mean, so the figure holds for any mix of reads and writes."""
    return max(energy["read_pj"], energy["write_pj"])


# ----------------------------------------------------------------------------
# Events of the energy budget
# ----------------------------------------------------------------------------

def mean(*values):
    return sum(values) / len(values)


# Each line of the per-event budget as a function of the parameters, in fF.
# A DOUT toggle is the mean of its two directions over a held read, and a DIN
# toggle the mean of a rise and a fall, input inverter and driver input
# together.
BUDGET_EVENTS = {
    "read0":          lambda c, p: c["read0_hold"],
    "se":             lambda c, p: p["se"],
    "pre_n":          lambda c, p: max(p["pre_n_read"], p["pre_n_write"]),
    "rwlen_row":      lambda c, p: p["rwlen"] + p["row_read"],
    "dout_toggle":    lambda c, p: mean(c["read0_fall"] - c["read0_hold"],
                                        c["read1_rise"] - c["read1_hold"]),
    "write00":        lambda c, p: c["write00"],
    "wden":           lambda c, p: p["wden"],
    "wsen_wwlen":     lambda c, p: p["wsen"] + p["wwlen"],
    "row_write":      lambda c, p: p["row_write"],
    "din_toggle":     lambda c, p: mean(c["din_rise"] + p["data_rise"],
                                        c["din_fall"] + p["data_fall"]),
    "address_bit":    lambda c, p: p["address_bit"],
}


def budget_events_ff(parameters):
    """The budget's events, then every parameter, each in fF."""
    figures = {f"event_{name}_ff": event(parameters.column, parameters.periphery)
               for name, event in BUDGET_EVENTS.items()}
    figures.update({f"column_{name}_ff": parameters.column[name] for name in COLUMN_EVENTS})
    figures.update({f"periphery_{name}_ff": parameters.periphery[name]
                    for name in PERIPHERY_EVENTS})
    return figures


# ----------------------------------------------------------------------------
# Data-line droop
# ----------------------------------------------------------------------------

def droop_mv(parameters, cells_holding_one=15):
    """Read-0 DL droop over P1: dV = n * I_leak * t / C_DL."""
    charge_fc = cells_holding_one * parameters.leakage_na * parameters.p1_ns * 1e-3
    return 1000.0 * charge_fc / parameters.dl_ff
