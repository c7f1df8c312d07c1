#!/usr/bin/env python3
# ============================================================================
# bit_errors.py    counts DOUT bits that miss the written pattern
# ============================================================================

import argparse
import importlib.util
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ACCESS_NS = 20.0
BITS = 16

# Each read is sampled just before the clock edge that ends its P3, while
# DOUT is held.
SAMPLE_BEFORE_END_NS = 0.25
LOW_SHARE = 0.3
HIGH_SHARE = 0.7

# A stream's window must last its accesses to within this
WINDOW_SLACK_NS = 1.0


class WaveformError(Exception):
    pass


# ----------------------------------------------------------------------------
# Access lists, (access index, expected word)
# ----------------------------------------------------------------------------

def checkerboard_reads():
    reads = []
    for access in list(range(16, 32)) + list(range(48, 64)):
        inverse = access >> 5 & 1
        reads.append((access, 0x5555 if inverse ^ (access & 1) else 0xAAAA))
    return reads


def energy_reads():
    words = {0: 0x0000, 1: 0xFFFF, 2: 0xFFFE, 3: 0x0001}
    return [(access, words[word]) for access, word in
            [(4, 0), (5, 0), (6, 1), (7, 1), (8, 2), (9, 3)]]


PATTERNS = {
    "checkerboard": ("bit_errors", checkerboard_reads),
    "energy": ("read_bit_errors", energy_reads),
}


def stream_module():
    spec = importlib.util.spec_from_file_location("streams", ROOT / "scripts" / "streams.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stream_reads(path, words=16):
    """Reads of a stream file and its number of accesses."""
    streams = stream_module()
    try:
        accesses = streams.read_stream(path, words)
    except streams.StreamError as error:
        raise WaveformError(str(error)) from error
    reads = streams.expected_reads(accesses, words)
    if not reads:
        raise WaveformError(f"{path} holds no read, so DOUT has nothing to match")
    return reads, len(accesses)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with one time scale and names."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path} holds no samples")

    names = [name.lower() for name in lines[0].split()]
    expected = ["v(window)"] + [f"v(dout{bit})" for bit in range(BITS)]
    if names[1:] != expected:
        raise WaveformError(f"{path} has columns {names}, expected time and {expected}")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path} line {number} is not numeric") from error
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} time does not increase")
    return time, columns[1], columns[2:]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"no sample at {when * 1e9:.3f} ns")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def first_rise(time, values, level):
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError("the energy window never opens")


def first_fall(time, values, level, after):
    for index in range(1, len(time)):
        if time[index] > after and values[index - 1] > level >= values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError("the energy window never closes")


# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------

def count_errors(time, window, douts, vdd, reads):
    start = first_rise(time, window, 0.5 * vdd)
    errors = 0
    for access, word in reads:
        when = start + ((access + 1) * ACCESS_NS - SAMPLE_BEFORE_END_NS) * 1e-9
        for bit in range(BITS):
            level = value_at(time, douts[bit], when)
            if word >> bit & 1:
                errors += level <= HIGH_SHARE * vdd
            else:
                errors += level >= LOW_SHARE * vdd
    return errors


def check_window(time, window, vdd, accesses):
    """A window of another length than the stream's means another stream was played."""
    start = first_rise(time, window, 0.5 * vdd)
    length_ns = (first_fall(time, window, 0.5 * vdd, start) - start) * 1e9
    if abs(length_ns - accesses * ACCESS_NS) > WINDOW_SLACK_NS:
        raise WaveformError(f"the window lasts {length_ns:.3f} ns, and the stream's "
                            f"{accesses} accesses take {accesses * ACCESS_NS:.0f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count DOUT bits that miss the pattern.")
    parser.add_argument("pattern", choices=sorted(PATTERNS) + ["stream"])
    parser.add_argument("file", nargs="?")
    parser.add_argument("--stream", metavar="FILE", help="stream file of the stream pattern")
    parser.add_argument("--figure", default="stream_bit_errors",
                        help="name of the stream pattern's figure")
    parser.add_argument("--words", type=int, default=16, choices=(16, 64),
                        help="word count of the macro or the bank that played the stream")
    args = parser.parse_args(argv)
    if (args.pattern == "stream") != (args.stream is not None):
        parser.error("--stream goes with the stream pattern, and only with it")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file or os.path.join(folder, "dout.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("bit_errors.py: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2

    try:
        if args.pattern == "stream":
            figure = args.figure
            reads, accesses = stream_reads(args.stream, args.words)
        else:
            figure, listed = PATTERNS[args.pattern]
            reads = listed()
        time, window, douts = read_waveforms(path)
        if args.pattern == "stream":
            check_window(time, window, vdd, accesses)
        errors = count_errors(time, window, douts, vdd, reads)
    except WaveformError as error:
        print(f"bit_errors.py: {error}", file=sys.stderr)
        return 2
    print(f"{figure} = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
