# ============================================================================
# __main__.py    model bench and stream energies from the command line
# ============================================================================

import argparse
import json
import os
import pathlib
import sys

from . import bank, benches
from .energy import (Access, Parameters, access_energy_pj, budget_events_ff, droop_mv,
                     energy_per_access_pj, stream_energy)
from .streams import StreamError, accesses_of, read_stream, synthetic_accesses

ROOT = pathlib.Path(__file__).resolve().parent.parent
MACRO = ROOT / "cells" / "nosdl_macro.spice"
IMAGE = ROOT / "build" / "rtl" / "nosdl_energy.vvp"


def word_energies(parameters, energy=access_energy_pj, prefix=""):
    """Second of two identical reads of an all-0 and an all-1 word, and the
    four write transitions on every bit with DIN unchanged."""
    figures = {
        f"{prefix}read_all0_pj": energy(Access(False, 0, 0x0000, 0x0000), parameters),
        f"{prefix}read_all1_pj": energy(Access(False, 0, 0xFFFF, 0xFFFF), parameters),
    }
    for old, new in ((0, 0), (0, 1), (1, 0), (1, 1)):
        word_old, word_new = 0xFFFF * old, 0xFFFF * new
        access = Access(True, 0, word_old, word_new, word_new)
        figures[f"{prefix}write{old}{new}_pj"] = energy(access, parameters)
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


def signoff_environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise benches.BenchError(f"signoff environment incomplete: {error}") from error


def bench(arguments):
    folder, header, netlist, vdd = signoff_environment()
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


def bank_bench(arguments):
    folder, header, netlist, vdd = signoff_environment()
    parameters, loads = bank.measure_parameters(folder, header, netlist, vdd)
    (folder / "parameters.json").write_text(parameters.to_json() + "\n")
    (folder / "loads.json").write_text(json.dumps(loads, indent=2, sort_keys=True) + "\n")

    accesses = synthetic_accesses(seed=arguments.seed, words=bank.WORDS)
    mix = bank.stream_energy(accesses, parameters)
    # As in the pattern bench, the first four writes are left out: they find
    # the cells in whatever state the operating point left them.
    pattern = accesses_of(read_stream(arguments.pattern, bank.WORDS), bank.WORDS)[4:]
    figures = {
        "bank_energy_per_access_pj": energy_per_access_pj(mix),
        "bank_stream_read_pj": mix["read_pj"],
        "bank_stream_write_pj": mix["write_pj"],
        "bank_pattern_energy_pj": bank.stream_energy(pattern, parameters)["total_pj"],
        "bank_droop_mv": bank.droop_mv(parameters),
        "bank_dl_ff": parameters.dl_ff,
        "bank_cell_leakage_na": parameters.leakage_na,
    }
    figures.update(word_energies(parameters, bank.access_energy_pj, "bank_"))
    figures.update(bank.budget_events_ff(parameters, accesses))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def stream(arguments):
    if arguments.bank:
        parameters = bank.BankParameters.load(arguments.parameters)
        accesses = accesses_of(read_stream(arguments.file, bank.WORDS), bank.WORDS)
        energy = bank.stream_energy(accesses, parameters)
    else:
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
    bank_run = commands.add_parser("bank", help="the bank's parameter benches, then its figures")
    bank_run.add_argument("--pattern", required=True, help="stream of the bank's pattern bench")
    bank_run.add_argument("--seed", type=int, default=1)
    bank_run.set_defaults(action=bank_bench)
    user = commands.add_parser("stream", help="energy of a stream file")
    user.add_argument("file")
    user.add_argument("--parameters", required=True)
    user.add_argument("--bank", action="store_true", help="the stream is the bank's, with 64 words")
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
