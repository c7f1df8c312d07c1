# ============================================================================
# test_bit_errors.py    checks of the DOUT pattern count
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bit_errors", ROOT / "benches" / "bit_errors.py")
bit_errors = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bit_errors)

VDD = 1.2
START_NS = 20.1
HEADER = "time v(window) " + " ".join(f"v(dout{bit})" for bit in range(16))


def waveform(reads, accesses, flips=(), levels=None, step_ns=0.5):
    """DOUT that takes each read's word at the start of its P2 and holds it."""
    words = {access: word for access, word in reads}
    rows = [HEADER]
    held = 0
    time = 0.0
    end = START_NS + 20.0 * (accesses + 1)
    while time <= end:
        access = int((time - START_NS) // 20.0)
        in_access = time - START_NS - 20.0 * access
        if access in words and in_access >= 11.0:
            held = words[access]
        window = VDD if START_NS <= time < START_NS + 20.0 * accesses else 0.0
        bits = [VDD * (held >> bit & 1) for bit in range(16)]
        for flip_access, flip_bit in flips:
            if access == flip_access and in_access >= 11.0:
                bits[flip_bit] = VDD - bits[flip_bit]
        if levels:
            for (level_access, level_bit), level in levels.items():
                if access == level_access and in_access >= 11.0:
                    bits[level_bit] = level
        rows.append(" ".join(f"{value:.6e}" for value in [time * 1e-9, window] + bits))
        time += step_ns
    return "\n".join(rows) + "\n"


def run(tmp_path, monkeypatch, capsys, pattern, text):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = bit_errors.main([pattern, str(path)])
    return code, capsys.readouterr()


def test_clean_checkerboard_has_no_error(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard",
                    waveform(bit_errors.checkerboard_reads(), 64))
    assert code == 0
    assert out.out.strip() == "bit_errors = 0"


def test_checkerboard_words_alternate_and_invert():
    reads = dict(bit_errors.checkerboard_reads())
    assert len(reads) == 32
    assert reads[16] == 0xAAAA and reads[17] == 0x5555
    assert reads[48] == 0x5555 and reads[49] == 0xAAAA


def test_each_flipped_bit_counts_once(tmp_path, monkeypatch, capsys):
    flips = [(16, 0), (31, 15), (50, 7)]
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard",
                    waveform(bit_errors.checkerboard_reads(), 64, flips=flips))
    assert code == 0
    assert out.out.strip() == "bit_errors = 3"


def test_inverted_data_misses_every_bit(tmp_path, monkeypatch, capsys):
    inverted = [(access, word ^ 0xFFFF) for access, word in bit_errors.checkerboard_reads()]
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard", waveform(inverted, 64))
    assert code == 0
    assert out.out.strip() == "bit_errors = 512"


def test_level_between_thresholds_is_an_error_either_way(tmp_path, monkeypatch, capsys):
    levels = {(16, 1): 0.5 * VDD, (17, 1): 0.5 * VDD}
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard",
                    waveform(bit_errors.checkerboard_reads(), 64, levels=levels))
    assert code == 0
    assert out.out.strip() == "bit_errors = 2"


def test_a_late_read_is_missed(tmp_path, monkeypatch, capsys):
    # DOUT that settles only after the sampling point must count as wrong,
    # which catches a sample taken an access too late.
    text = waveform([(access + 1, word) for access, word in bit_errors.checkerboard_reads()], 65)
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard", text)
    assert code == 0
    assert out.out.strip() != "bit_errors = 0"


def test_energy_reads(tmp_path, monkeypatch, capsys):
    reads = bit_errors.energy_reads()
    assert [word for _, word in reads] == [0x0000, 0x0000, 0xFFFF, 0xFFFF, 0xFFFE, 0x0001]
    code, out = run(tmp_path, monkeypatch, capsys, "energy", waveform(reads, 10, flips=[(8, 0)]))
    assert code == 0
    assert out.out.strip() == "read_bit_errors = 1"


def test_run_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    text = waveform(bit_errors.checkerboard_reads(), 64)
    lines = text.splitlines()
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard", "\n".join(lines[:1500]) + "\n")
    assert code != 0
    assert "bit_errors" not in out.out


def test_window_that_never_opens_fails(tmp_path, monkeypatch, capsys):
    text = waveform(bit_errors.checkerboard_reads(), 64)
    rows = [text.splitlines()[0]]
    for line in text.splitlines()[1:]:
        fields = line.split()
        fields[1] = "0.0"
        rows.append(" ".join(fields))
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard", "\n".join(rows) + "\n")
    assert code != 0
    assert out.out == ""


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = bit_errors.main(["checkerboard", str(tmp_path / "absent.txt")])
    assert code != 0
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    text = (ROOT / "tests" / "cases" / "dout_garbled.txt").read_text()
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard", text)
    assert code != 0
    assert out.out == ""


def test_wrong_columns_fail(tmp_path, monkeypatch, capsys):
    text = waveform(bit_errors.checkerboard_reads(), 64).replace("v(dout3)", "v(dout33)", 1)
    code, out = run(tmp_path, monkeypatch, capsys, "checkerboard", text)
    assert code != 0
    assert out.out == ""


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "dout.txt"
    path.write_text(waveform(bit_errors.checkerboard_reads(), 64))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bit_errors.main(["checkerboard", str(path)]) != 0
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Stream pattern
# ----------------------------------------------------------------------------

STREAM = """// known answer
1_3_abcd
0_3_0000
0_5_0000   // never written
1_3_1234
1_5_FFFF

0_3_0000
0_5_0000
"""
STREAM_READS = [(1, 0xABCD), (2, 0x0000), (5, 0x1234), (6, 0xFFFF)]


def run_stream(tmp_path, monkeypatch, capsys, text, stream=STREAM, figure=None):
    stream_path = tmp_path / "stream.txt"
    if stream is not None:
        stream_path.write_text(stream)
    path = tmp_path / "dout.txt"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    argv = ["stream", str(path), "--stream", str(stream_path)]
    code = bit_errors.main(argv + (["--figure", figure] if figure else []))
    return code, capsys.readouterr()


def test_stream_reads_follow_the_writes(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text(STREAM)
    reads, accesses = bit_errors.stream_reads(path)
    assert reads == STREAM_READS
    assert accesses == 7


def test_stream_forms_of_the_fixed_patterns_agree():
    streams = ROOT / "benches" / "streams"
    assert bit_errors.stream_reads(streams / "checkerboard.txt") == (bit_errors.checkerboard_reads(), 64)
    assert bit_errors.stream_reads(streams / "energy.txt") == (bit_errors.energy_reads(), 10)


def test_clean_stream_has_no_error(tmp_path, monkeypatch, capsys):
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(STREAM_READS, 7),
                           figure="mixed_bit_errors")
    assert code == 0
    assert out.out.strip() == "mixed_bit_errors = 0"


def test_swapped_bits_of_a_stream_read_count(tmp_path, monkeypatch, capsys):
    # Bits 0 and 1 of ABCD differ, so a swap of the two misses both
    flips = [(1, 0), (1, 1)]
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(STREAM_READS, 7, flips=flips))
    assert code == 0
    assert out.out.strip() == "stream_bit_errors = 2"


def test_a_late_stream_read_is_missed(tmp_path, monkeypatch, capsys):
    late = [(access + 1, word) for access, word in STREAM_READS]
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(late, 7))
    assert code == 0
    assert out.out.strip() != "stream_bit_errors = 0"


def test_window_of_another_stream_fails(tmp_path, monkeypatch, capsys):
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(STREAM_READS, 8))
    assert code != 0
    assert out.out == ""


def test_missing_stream_fails(tmp_path, monkeypatch, capsys):
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(STREAM_READS, 7), stream=None)
    assert code != 0
    assert out.out == ""


def test_garbled_stream_fails(tmp_path, monkeypatch, capsys):
    text = (ROOT / "tests" / "cases" / "stream_garbled.txt").read_text()
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(STREAM_READS, 7), stream=text)
    assert code != 0
    assert out.out == ""


@pytest.mark.parametrize("line", ["2_3_abcd", "0_3_0001", "1_10_abcd", "1_3_abc",
                                  "1_3_abcd 0_3_0000", "1 3 abcd", "@4", "/* 1_3_abcd */"])
def test_stream_lines_out_of_format_fail(tmp_path, monkeypatch, capsys, line):
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform(STREAM_READS, 7),
                           stream=STREAM + line + "\n")
    assert code != 0
    assert out.out == ""


def test_stream_with_no_read_fails(tmp_path, monkeypatch, capsys):
    code, out = run_stream(tmp_path, monkeypatch, capsys, waveform([], 2),
                           stream="1_0_0001\n1_1_0002\n")
    assert code != 0
    assert out.out == ""


def test_stream_pattern_needs_its_file(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        bit_errors.main(["stream"])
    assert stop.value.code != 0
