# ============================================================================
# test_streams.py    checks of the access streams and their images
# ============================================================================

import importlib.util
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("streams", ROOT / "scripts" / "streams.py")
streams = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(streams)


def test_committed_streams_are_current():
    for name in streams.STREAMS:
        assert (streams.FOLDER / f"{name}.txt").read_text() == streams.stream_text(name)


def test_mixed_stream_reads_back_each_write():
    accesses = [access for _, group in streams.mixed() for access in group]
    assert len(accesses) == 8
    for written, read in zip(accesses[0::2], accesses[1::2]):
        assert written.write and not read.write
        assert read.word == written.word


def test_count_of_a_good_and_a_garbled_stream(capsys):
    assert streams.main(["--count", str(ROOT / "tests" / "cases" / "stream_short.txt")]) == 0
    assert capsys.readouterr().out.strip() == "8"
    assert streams.main(["--count", str(ROOT / "tests" / "cases" / "stream_garbled.txt")]) != 0
    assert capsys.readouterr().out == ""


def test_make_builds_every_image_that_a_deck_names():
    named = set()
    for deck in (ROOT / "benches").glob("*.sp"):
        named |= set(re.findall(r"build/rtl/(\w+\.vvp)", deck.read_text()))
    plan = subprocess.run(["make", "-n", "-B", "rtl"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    built = set(re.findall(r"-o build/rtl/(\w+\.vvp)", plan))
    # The stream benches' images are built by make stream from the user's file
    assert named - built == {"nosdl_stream.vvp", "nosdl_bank_stream.vvp"}
