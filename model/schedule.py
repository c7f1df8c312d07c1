# ============================================================================
# schedule.py    phase table of the access sequence as bench waveforms
# ============================================================================

"""Pin levels of the column bench over a list of accesses.

Each access is 20 ns from its P0, with its enables as in the controller's
phase table. Edges follow the phase boundary by the controller's and the
buffers' delay.
"""

import dataclasses

ACCESS_NS = 20.0
PHASE_NS = 5.0
START_NS = 10.0
DELAY_NS = 0.3
RAMP_NS = 0.1

# The row lines follow the phase boundary later than the column lines,
# because they pass the decoder and the row driver. In the macro RWL is at
# half the supply 1.57 ns after the clock edge of P1 and SE_BUF, two stages
# like the PRE_N line, 1.41 ns after its edge, while the bench's line
# buffers add about 0.15 ns to the column lines.
ROW_DELAY_NS = 0.3


@dataclasses.dataclass(frozen=True)
class Step:
    write: bool
    row: int
    data: int = 0     # one column's bit


def start_ns(index):
    return START_NS + ACCESS_NS * index


def pin_levels(steps, rows=16, sense_window=False):
    """(time in ns, level 0 or 1) lists, one for each column pin.

    With sense_window, a read runs as in the bank: RWL from P1 to the middle
    of P2, and SE from the replica's DONE in the middle of P1 to the end of
    P2.
    """
    levels = {name: [] for name in ("PRE_N", "SE", "WDEN_N", "DINB")}
    for row in range(rows):
        for name in ("RWL", "WWL", "WSB"):
            levels[f"{name}{row}"] = []

    def pulse(name, rise, fall, idle=0):
        levels[name].append((rise, 1 - idle))
        levels[name].append((fall, idle))

    for index, step in enumerate(steps):
        t0 = start_ns(index)
        if step.write:
            pulse("PRE_N", t0, t0 + 3 * PHASE_NS)
            pulse("WDEN_N", t0, t0 + 3 * PHASE_NS, idle=1)
            pulse(f"WSB{step.row}", t0 + PHASE_NS / 2, t0 + ACCESS_NS, idle=1)
            pulse(f"WWL{step.row}", t0 + PHASE_NS, t0 + 3 * PHASE_NS)
            levels["DINB"].append((t0, 1 - step.data))
        elif sense_window:
            pulse("PRE_N", t0 + PHASE_NS, t0 + 3 * PHASE_NS)
            pulse(f"RWL{step.row}", t0 + PHASE_NS, t0 + 2.5 * PHASE_NS)
            pulse("SE", t0 + 1.5 * PHASE_NS, t0 + 3 * PHASE_NS)
        else:
            pulse("PRE_N", t0 + PHASE_NS, t0 + 3 * PHASE_NS)
            pulse(f"RWL{step.row}", t0 + PHASE_NS, t0 + 2 * PHASE_NS)
            pulse("SE", t0 + 2 * PHASE_NS, t0 + 3 * PHASE_NS)
    return levels


def initial_level(name):
    """Idle levels: DINB high for DIN at 0, WSB high with the tail on, and
    WDEN_N high with the write drivers off."""
    return 1 if name in ("DINB", "WDEN_N") or name.startswith("WSB") else 0


def pwl(name, changes, supply="{vdd}"):
    """A PWL source text that steps through changes from its idle level."""
    level = initial_level(name)
    delay = DELAY_NS + (ROW_DELAY_NS if name.startswith(("RWL", "WWL", "WSB")) else 0.0)
    points = [(0.0, level)]
    for time, new in sorted(changes):
        if new == level:
            continue
        points.append((time + delay, level))
        points.append((time + delay + RAMP_NS, new))
        level = new
    text = " ".join(f"{time:g}n {supply if value else 0}" for time, value in points)
    return f"pwl({text})"
