#!/usr/bin/env python3
# ============================================================================
# streams.py    types out and reads the benches' access streams
# ============================================================================

import argparse
import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The format's reader is the energy model's, which the benches share
from model.bank import ENERGY_ACCESSES as BANK_ENERGY_ACCESSES  # noqa: E402
from model.energy import WORDS  # noqa: E402
from model.streams import (BANK_WORDS, Request, StreamError, expected_reads,  # noqa: E402,F401
                           parse_stream, read_stream)

FOLDER = ROOT / "benches" / "streams"

# The seed is fixed, so the mixed stream is the same on every run
MIXED_SEED = 1
MIXED_WRITES = 4


def write(word, data):
    return Request(True, word, data)


def read(word):
    return Request(False, word)


# ----------------------------------------------------------------------------
# Access lists
# ----------------------------------------------------------------------------

def checkerboard():
    """Four passes over the words: write, read, write the inverse, read."""
    groups = []
    for inverse, title in ((0, "checkerboard"), (1, "inverse checkerboard")):
        words = [0x5555 if inverse ^ (word & 1) else 0xAAAA for word in range(WORDS)]
        groups.append((f"Write the {title}", [write(word, words[word]) for word in range(WORDS)]))
        groups.append((f"Read the {title}", [read(word) for word in range(WORDS)]))
    return groups


def energy():
    """Each word's second read is the one whose energy the bench takes."""
    data = [0x0000, 0xFFFF, 0xFFFE, 0x0001]
    return [
        ("Write words 0 to 3", [write(word, data[word]) for word in range(4)]),
        ("Read words 0 and 1 twice, then 2 and 3", [read(word) for word in (0, 0, 1, 1, 2, 3)]),
    ]


def column_read():
    """Word 0 holds FFFE from the bench's own state file."""
    return [("Read 0 from bit 0, write 1 and read it", [read(0), write(0, 0xFFFF), read(0)])]


def rows():
    """Every address bit toggles in exactly half of the steps."""
    order = [0, 1, 3, 7, 8, 12, 4, 15]
    writes = [write(row, 0x5555 if step & 1 else 0xAAAA)
              for step, row in enumerate(order + [0])]
    return [
        ("Write the rows, then row 0 again", writes),
        ("Read them from row 1", [read(row) for row in order[1:] + [0]]),
        ("Write row 15 right after the read of row 0", [write(15, 0x5555)]),
    ]


def bank_pattern():
    """Rows in four groups, on four A[2:0] lines, then an all-0 and an all-1
    word read twice each for the read energy."""
    rows = (0, 21, 42, 63)
    groups = []
    for inverse, title in ((0, "checkerboard"), (1, "inverse checkerboard")):
        words = {row: 0x5555 if inverse ^ (index & 1) else 0xAAAA for index, row in enumerate(rows)}
        groups.append((f"Write the {title} to rows {', '.join(map(str, rows))}",
                       [write(row, words[row]) for row in rows]))
        groups.append((f"Read the {title}", [read(row) for row in rows]))
    groups.append(("Write an all-0 and an all-1 word", [write(21, 0x0000), write(42, 0xFFFF)]))
    groups.append(("Read each twice", [read(row) for row in (21, 21, 42, 42)]))
    return groups


def bank_read():
    """Row 63 reads last in the group farthest from the control block. It
    holds FFFE from the bench's state file."""
    return [("Read row 63", [read(63)])]


def bank_energy():
    """The bank model's periphery bench takes each line's charge from these."""
    writes = [write(word, data) for is_write, word, data in BANK_ENERGY_ACCESSES if is_write]
    reads = [read(word) for is_write, word, _ in BANK_ENERGY_ACCESSES if not is_write]
    return [("Write two words in group 0 and two in group 7", writes),
            ("Read each group's word twice, then the other two", reads)]


def mixed():
    """Each write is read back at once, over random words and data."""
    generator = random.Random(MIXED_SEED)
    accesses = []
    for _ in range(MIXED_WRITES):
        word = generator.randrange(WORDS)
        accesses += [write(word, generator.randrange(1 << 16)), read(word)]
    return [(f"Write and read back, seed {MIXED_SEED}", accesses)]


# File name, title, access list and the word count of the macro or bank
STREAMS = {
    "checkerboard": ("64-access checkerboard", checkerboard, WORDS),
    "energy":       ("read energy of an all-0 and an all-1 word", energy, WORDS),
    "read":         ("column read and DOUT held through a write", column_read, WORDS),
    "rows":         ("row driver address steps", rows, WORDS),
    "mixed":        ("writes and reads over random data", mixed, WORDS),
    "bank_pattern": ("bank checkerboard in four groups, read energy", bank_pattern, BANK_WORDS),
    "bank_energy":  ("line charges of the bank's energy model", bank_energy, BANK_WORDS),
    "bank_read":    ("bank access time and DL at SE, reads both ways", bank_read, BANK_WORDS),
}


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def stream_text(name):
    title, listing, words = STREAMS[name]
    rule = "// " + "=" * 76
    lines = [rule, f"// {name}.txt    {title}", rule,
             "// Generated by scripts/streams.py. Edit the script, not this file."]
    for label, accesses in listing():
        lines += ["", f"// {label}"] + [access.line(words) for access in accesses]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the access streams, or count one.")
    parser.add_argument("--count", metavar="FILE",
                        help="print the number of accesses in FILE after checking every line")
    parser.add_argument("--words", type=int, default=WORDS, choices=(WORDS, BANK_WORDS),
                        help="word count of the macro or the bank that the stream is for")
    args = parser.parse_args(argv)

    if args.count:
        try:
            print(len(read_stream(args.count, args.words)))
        except StreamError as error:
            print(f"streams.py: {error}", file=sys.stderr)
            return 2
        return 0

    FOLDER.mkdir(parents=True, exist_ok=True)
    for name, (_, _, words) in STREAMS.items():
        text = stream_text(name)
        parse_stream(text, name, words)
        (FOLDER / f"{name}.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
