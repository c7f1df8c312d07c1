# ============================================================================
# streams.py    access streams, from a file or the published mix
# ============================================================================

import dataclasses
import pathlib
import re

import numpy as np

from .energy import BITS, WORDS, Access

# One access a line as o_a_dddd (o 0 read or 1 write, a the word, dddd the
# data), which $readmemh reads as one 24-bit word. The bank's 64 words take
# two digits, o_aa_dddd. // starts a comment.
ACCESS_LINE = re.compile(r"([01])_([0-9a-fA-F]+)_([0-9a-fA-F]{4})")
BANK_WORDS = 64


def address_digits(words):
    return (max(words - 1, 1).bit_length() + 3) // 4

# Published access mix of an instruction cache, SPEC2000 (Value-Conscious
# Cache: Simple Technique for Reducing Cache Access Power, section 5.1,
# Table 3), as fractions of bits
READ_ZERO = 0.8593
WRITE_TRANSITIONS = {"00": 0.7736, "10": 0.0772, "01": 0.0981, "11": 0.0510}


class StreamError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Request:
    write: bool
    word: int
    data: int = 0

    def line(self, words=WORDS):
        return f"{int(self.write)}_{self.word:0{address_digits(words)}x}_{self.data:04x}"


# ----------------------------------------------------------------------------
# Stream files
# ----------------------------------------------------------------------------

def parse_stream(text, name="stream", words=WORDS):
    """Requests of a stream, with every line held to the format."""
    digits = address_digits(words)
    form = f"o_{'a' * digits}_dddd"
    requests = []
    for number, line in enumerate(text.split("\n"), start=1):
        field = line.split("//", 1)[0].strip()
        if not field:
            continue
        match = ACCESS_LINE.fullmatch(field)
        if not match or len(match[2]) != digits:
            raise StreamError(f"{name} line {number}: '{field}' is not {form}")
        if int(match[2], 16) >= words:
            raise StreamError(f"{name} line {number}: word {match[2]} is past the last of {words}")
        request = Request(match[1] == "1", int(match[2], 16), int(match[3], 16))
        if not request.write and request.data:
            raise StreamError(f"{name} line {number}: a read carries data {match[3]}")
        requests.append(request)
    if not requests:
        raise StreamError(f"{name} holds no access")
    return requests


def read_stream(path, words=WORDS):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StreamError(f"cannot read {path}: {error}") from error
    return parse_stream(text, str(path), words)


def accesses_of(requests, words=WORDS):
    """Accesses with their state, from reset: every word, DOUT, DIN and A at 0."""
    memory = [0] * words
    dout = din = address = 0
    accesses = []
    for request in requests:
        changed = bin(request.word ^ address).count("1")
        address, before = request.word, address
        if request.write:
            accesses.append(Access(True, changed, memory[address], request.data, din,
                                   address, before))
            memory[address] = din = request.data
        else:
            word = memory[address]
            accesses.append(Access(False, changed, dout, word, 0, address, before))
            dout = word
    return accesses


def expected_reads(requests, words=WORDS):
    """(request index, word read) of every read, with every word 0 at the start."""
    return [(index, access.new) for index, access in enumerate(accesses_of(requests, words))
            if not access.write]


# ----------------------------------------------------------------------------
# Synthetic instruction stream
# ----------------------------------------------------------------------------

def _word(bits):
    return int(sum(int(value) << index for index, value in enumerate(bits)))


def _play(generator, reads, writes, read_word, write_words, words=WORDS):
    """Reads and writes in a random order at uniform random addresses, each
    finding the DOUT, DIN and address that the accesses before it left."""
    order = generator.permutation(np.r_[np.zeros(reads, bool), np.ones(writes, bool)])
    dout = din = address = 0
    accesses = []
    for write in order:
        new_address = int(generator.integers(words))
        changed = bin(new_address ^ address).count("1")
        address, before = new_address, address
        if write:
            old, new = write_words()
            accesses.append(Access(True, changed, old, new, din, address, before))
            din = new
        else:
            word = read_word()
            accesses.append(Access(False, changed, dout, word, 0, address, before))
            dout = word
    return accesses


def synthetic_accesses(reads=10_000, writes=10_000, seed=1, words=WORDS):
    """The published mix: a read's bits are 1 with the published read-1
    share, and each written bit takes one of the four transitions with its
    published share."""
    generator = np.random.default_rng(seed)
    names = list(WRITE_TRANSITIONS)
    shares = np.array([WRITE_TRANSITIONS[name] for name in names])
    shares = shares / shares.sum()

    def read_word():
        return _word(generator.random(BITS) >= READ_ZERO)

    def write_words():
        picks = generator.choice(len(names), size=BITS, p=shares)
        return (_word(names[pick][0] == "1" for pick in picks),
                _word(names[pick][1] == "1" for pick in picks))

    return _play(generator, reads, writes, read_word, write_words, words)


def uniform_accesses(zero_share, reads=2_000, writes=2_000, seed=1):
    """Every bit read, stored or written is 0 with one share, for energy
    against the share of 0 bits."""
    generator = np.random.default_rng(seed)

    def read_word():
        return _word(generator.random(BITS) >= zero_share)

    def write_words():
        new = _word(generator.random(BITS) >= zero_share)
        return _word(generator.random(BITS) >= zero_share), new

    return _play(generator, reads, writes, read_word, write_words)


def bit_shares(accesses):
    """Read-0 share and write transition shares, for checking a stream."""
    reads = [a for a in accesses if not a.write]
    writes = [a for a in accesses if a.write]
    read_ones = sum(bin(a.new).count("1") for a in reads)
    shares = {"read0": 1 - read_ones / (BITS * len(reads))}
    for name in WRITE_TRANSITIONS:
        before, after = int(name[0]), int(name[1])
        count = sum(((a.old >> i & 1) == before) and ((a.new >> i & 1) == after)
                    for a in writes for i in range(BITS))
        shares[name] = count / (BITS * len(writes))
    return shares
