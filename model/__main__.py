# ============================================================================
# __main__.py    model bench and stream energies from the command line
# ============================================================================

import argparse
import json
import os
import pathlib
import sys

from . import benches
from .energy import (Access, Parameters, access_energy_pj, budget_events_ff, droop_mv,
                     energy_per_access_pj, stream_energy)
from .streams import StreamError, accesses_of, read_stream, synthetic_accesses

ROOT = pathlib.Path(__file__).resolve().parent.parent
MACRO = ROOT / "cells" / "nosdl_macro.spice"
IMAGE = ROOT / "build" / "rtl" / "nosdl_energy.vvp"


def word_energies(parameters):
    """Second of two identical reads of an all-0 and an all-1 word, and the
    four write transitions on every bit with DIN unchanged."""
    figures = {
        "read_all0_pj": access_energy_pj(Access(False, 0, 0x0000, 0x0000), parameters),
        "read_all1_pj": access_energy_pj(Access(False, 0, 0xFFFF, 0xFFFF), parameters),
    }
    for old, new in ((0, 0), (0, 1), (1, 0), (1, 1)):
        word_old, word_new = 0xFFFF * old, 0xFFFF * new
        access = Access(True, 0, word_old, word_new, word_new)
        figures[f"write{old}{new}_pj"] = access_energy_pj(access, parameters)
    return figures


# ----------------------------------------------------------------------------
# Parameter benches
# ----------------------------------------------------------------------------

def measure_parameters(folder, header, netlist, vdd):
    macro_text = MACRO.read_text()
    if not IMAGE.exists():
        raise benches.BenchError(f"controller image {IMAGE} is not built")

    deck, names = benches.leakage_deck(header, netlist)
    leakage = benches.run_deck(folder, "leakage", deck, names)["leakage_na"]

    deck, names = benches.column_deck(header, netlist)
    column, loads, dl_ff = benches.column_parameters(
        benches.run_deck(folder, "column", deck, names), vdd)

    deck, names = benches.decoder_deck(header, netlist, macro_text, loads)
    periphery = benches.decoder_parameters(
        benches.run_deck(folder, "decoder", deck, names), vdd)

    deck, names = benches.periphery_deck(header, netlist, macro_text, loads, IMAGE)
    periphery.update(benches.periphery_parameters(
        benches.run_deck(folder, "periphery", deck, names), vdd, periphery))

    return Parameters(vdd=vdd, column=column, periphery=periphery,
                      leakage_na=leakage, dl_ff=dl_ff), loads


def bench(arguments):
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise benches.BenchError(f"signoff environment incomplete: {error}") from error

    parameters, loads = measure_parameters(folder, header, netlist, vdd)
    (folder / "parameters.json").write_text(parameters.to_json() + "\n")
    (folder / "loads.json").write_text(json.dumps(loads, indent=2, sort_keys=True) + "\n")

    mix = stream_energy(synthetic_accesses(seed=arguments.seed), parameters)
    figures = {
        "energy_per_access_pj": energy_per_access_pj(mix),
        "stream_read_pj": mix["read_pj"],
        "stream_write_pj": mix["write_pj"],
        "pattern_energy_pj": stream_energy(accesses_of(read_stream(arguments.pattern)),
                                           parameters)["total_pj"],
        "mixed_energy_pj": stream_energy(accesses_of(read_stream(arguments.mixed)),
                                         parameters)["total_pj"],
        "droop_mv": droop_mv(parameters),
        "dl_ff": parameters.dl_ff,
        "cell_leakage_na": parameters.leakage_na,
    }
    figures.update(word_energies(parameters))
    figures.update(budget_events_ff(parameters))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def stream(arguments):
    parameters = Parameters.load(arguments.parameters)
    accesses = accesses_of(read_stream(arguments.file))
    energy = stream_energy(accesses, parameters)
    print(f"accesses = {len(accesses)}")
    print(f"stream_energy_pj = {energy['total_pj']:.6g}")
    print(f"stream_read_pj = {energy['read_pj']:.6g}")
    print(f"stream_write_pj = {energy['write_pj']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="parameter benches, then the figures")
    run.add_argument("--pattern", required=True, help="stream of the 64-access pattern")
    run.add_argument("--mixed", required=True, help="stream of the mixed comparison pattern")
    run.add_argument("--seed", type=int, default=1)
    run.set_defaults(action=bench)
    user = commands.add_parser("stream", help="energy of a stream file")
    user.add_argument("file")
    user.add_argument("--parameters", required=True)
    user.set_defaults(action=stream)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (benches.BenchError, StreamError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
