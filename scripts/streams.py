#!/usr/bin/env python3
# ============================================================================
# streams.py    types out and reads the benches' access streams
# ============================================================================

import argparse
import pathlib
import random
import re
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "benches" / "streams"
WORDS = 16

# One access a line as o_a_dddd, which $readmemh reads as one 24-bit word
ACCESS_LINE = re.compile(r"([01])_([0-9a-fA-F])_([0-9a-fA-F]{4})")

# The seed is fixed, so the mixed stream is the same on every run
MIXED_SEED = 1
MIXED_WRITES = 4


class StreamError(Exception):
    pass


@dataclass(frozen=True)
class Access:
    write: bool
    word: int
    data: int = 0

    def line(self):
        return f"{int(self.write)}_{self.word:x}_{self.data:04x}"


def write(word, data):
    return Access(True, word, data)


def read(word):
    return Access(False, word)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def parse_stream(text, name="stream"):
    """Accesses of a stream, with every line held to the format."""
    accesses = []
    for number, line in enumerate(text.split("\n"), start=1):
        field = line.split("//", 1)[0].strip()
        if not field:
            continue
        match = ACCESS_LINE.fullmatch(field)
        if not match:
            raise StreamError(f"{name} line {number}: '{field}' is not o_a_dddd")
        access = Access(match[1] == "1", int(match[2], 16), int(match[3], 16))
        if not access.write and access.data:
            raise StreamError(f"{name} line {number}: a read carries data {match[3]}")
        accesses.append(access)
    if not accesses:
        raise StreamError(f"{name} holds no access")
    return accesses


def read_stream(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StreamError(f"cannot read {path}: {error}") from error
    return parse_stream(text, str(path))


def expected_reads(accesses):
    """(access index, word read) of every read, with every word 0 at the start."""
    memory = [0] * WORDS
    reads = []
    for index, access in enumerate(accesses):
        if access.write:
            memory[access.word] = access.data
        else:
            reads.append((index, memory[access.word]))
    return reads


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


def mixed():
    """Each write is read back at once, over random words and data."""
    generator = random.Random(MIXED_SEED)
    accesses = []
    for _ in range(MIXED_WRITES):
        word = generator.randrange(WORDS)
        accesses += [write(word, generator.randrange(1 << 16)), read(word)]
    return [(f"Write and read back, seed {MIXED_SEED}", accesses)]


# File name, title and access list
STREAMS = {
    "checkerboard": ("64-access checkerboard", checkerboard),
    "energy":       ("read energy of an all-0 and an all-1 word", energy),
    "read":         ("column read and DOUT held through a write", column_read),
    "rows":         ("row driver address steps", rows),
    "mixed":        ("writes and reads over random data", mixed),
}


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def stream_text(name):
    title, listing = STREAMS[name]
    rule = "// " + "=" * 76
    lines = [rule, f"// {name}.txt    {title}", rule,
             "// Generated by scripts/streams.py. Edit the script, not this file."]
    for label, accesses in listing():
        lines += ["", f"// {label}"] + [access.line() for access in accesses]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the access streams, or count one.")
    parser.add_argument("--count", metavar="FILE",
                        help="print the number of accesses in FILE after checking every line")
    args = parser.parse_args(argv)

    if args.count:
        try:
            print(len(read_stream(args.count)))
        except StreamError as error:
            print(f"streams.py: {error}", file=sys.stderr)
            return 2
        return 0

    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in STREAMS:
        text = stream_text(name)
        parse_stream(text, name)
        (FOLDER / f"{name}.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
