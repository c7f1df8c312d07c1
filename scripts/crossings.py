#!/usr/bin/env python3
# ============================================================================
# crossings.py    each block's shortest bench at the crossed corners
# ============================================================================

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

OUTPUT = "doc/crossings.rst"

CROSSINGS = [
    ("ss_cold",           "ss, 1.08 V, -40 C, worst-case passives"),
    ("ff_hot_low",        "ff, 1.08 V, 85 C, best-case passives"),
    ("ff_cold_high",      "ff, 1.32 V, -40 C, best-case passives"),
    ("ss_best_passives",  "ss, 1.08 V, -40 C, best-case passives"),
    ("ff_worst_passives", "ff, 1.32 V, 85 C, worst-case passives"),
]

# Shortest bench of each block, with the figures that the table shows, by
# the configuration that holds the bench: the macro's, then the bank's
CONFIGS = {
    "benches/crossings.toml": [
        ("cell",                     "cell_snm",     ["read_snm_mv"]),
        ("cell and write driver",    "cell_write",   ["write_margin_mv", "write1_margin_mv"]),
        ("precharge and write path", "column_write", ["write_state_errors", "write_energy_ratio_pct"]),
        ("sense amplifier",          "column_sense", ["sense_read0_mv", "sense_read1_mv", "sense_margin_mv"]),
        ("row driver",               "rowdrv",       ["wsb_dip_mv"]),
        ("macro read path",          "column_read",  ["access_time_ns"]),
    ],
    "benches/bank_crossings.toml": [
        ("bank decoder",             "bank_decoder", ["decoder_faults", "decode_settle_ns"]),
        ("replica and sense",        "bank_sense",   ["bank_read0_mv", "bank_read1_mv", "bank_se_ns"]),
        ("bank read path",           "bank_read",    ["bank_access_time_ns", "bank_dl_se_full_mv"]),
    ],
}
BENCHES = [entry for entries in CONFIGS.values() for entry in entries]

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")
LOG_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_crossing(corner, cores):
    """Figures by bench, signoff's row lines and the runs' own errors."""
    figures = {}
    errors = {}
    rows = []
    for config, benches in CONFIGS.items():
        # The decks reach the controller images six folders up from their
        # run folder, so each corner gets a folder at the depth of a run.
        folder = pathlib.Path(f"build/signoff/{pathlib.Path(config).stem}_{corner}")
        command = ["signoff", "sim", config] + [bench for _, bench, _ in benches]
        command += ["--corner", corner, "--samples", "0", "-j", str(cores),
                    "--out", str(folder)]
        result = subprocess.run(command, capture_output=True, text=True)
        read_run(result.stdout, folder, corner, benches, figures, errors, rows)
        if result.returncode not in (0, 1):
            errors["signoff"] = (result.stderr.strip() or "exit code %d" % result.returncode)
    return figures, errors, rows


def read_run(output, folder, corner, benches, figures, errors, rows):
    for line in output.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows.append(line[len("row "):])
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(2) != corner:
            continue
        bench, text = match.group(1), match.group(3)
        pairs = [pair.split("=", 1) for pair in text.split(", ")]
        if all(len(pair) == 2 for pair in pairs):
            figures[bench] = {name: value for name, value in pairs}
        else:
            errors[bench] = text

    # signoff shortens a long line of figures, so each bench's own log is read
    for _, bench, _ in benches:
        if bench not in figures:
            continue
        log = folder / "spec" / bench / corner / "run.log"
        if not log.exists():
            errors[bench] = f"no log at {log}"
            continue
        for line in log.read_text(errors="replace").splitlines():
            printed = LOG_FIGURE.match(line)
            if printed:
                try:
                    value = f"{float(printed.group(2)):.5g}"
                except ValueError:
                    value = printed.group(2)
                figures[bench].setdefault(printed.group(1), value)
            elif line.startswith(f"{bench}: "):
                errors[bench] = line[len(bench) + 2:]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def cell_text(bench, names, figures, errors):
    if bench in errors:
        return "failed: " + errors[bench]
    if bench not in figures:
        return "failed: no figures printed"
    shown = []
    for name in names:
        value = figures[bench].get(name)
        shown.append(f"{name} {value}" if value is not None else f"{name} missing")
    return ", ".join(shown)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"


def write_report(results, started, source):
    lines = [
        ".. " + "=" * 75,
        ".. crossings.rst    benches at the crossed corners, by make crossings",
        ".. " + "=" * 75,
        "",
        "Generated by scripts/crossings.py. Edit the script, not this file.",
        "",
        "=================",
        "nosdl crossings",
        "=================",
        "",
        "1 Runs",
        "======",
        "",
        f"Each block's shortest bench was run once by ``make crossings``"
        f" (``signoff sim`` without mismatch) on commit {source}, started"
        f" {started} UTC. The macro's and the bank's columns are simulated"
        f" as extracted from their layouts and the other blocks as"
        f" schematics. The crossed corners"
        f" are given in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process, supply, temperature and passives",
    ]
    for corner, text in CROSSINGS:
        lines += [f"   * - {corner}", f"     - {text}"]

    lines += [
        "",
        "2 Figures",
        "=========",
        "",
        "The figures of each bench are given in the following table. A bench",
        "that stopped or printed no figure is listed as failed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Block",
        "     - Bench",
        "     - Figures",
    ]
    for corner, _ in CROSSINGS:
        figures, errors, _ = results[corner]
        for block, bench, names in BENCHES:
            lines += [f"   * - {corner}", f"     - {block}", f"     - {bench}",
                      f"     - {cell_text(bench, names, figures, errors)}"]

    lines += [
        "",
        "3 Rows",
        "======",
        "",
        "The rows of the specification that these benches print were judged by",
        "``signoff sim`` at each crossing, as listed below. Mismatch rows are",
        "left out, because no samples were run, and so are rows printed with",
        "no limit, whose names may carry the corner that the sign-off gives",
        "them.",
        "",
    ]
    for corner, _ in CROSSINGS:
        _, errors, rows = results[corner]
        lines.append(f"{corner}")
        lines.append("")
        judged = [row for row in rows if "(no limit)" not in row]
        for row in judged or ["no row was judged"]:
            lines.append(f"- {row}")
        if "signoff" in errors:
            lines.append(f"- signoff failed: {errors['signoff']}")
        lines.append("")

    pathlib.Path(OUTPUT).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=6)
    arguments = parser.parse_args()

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    source = commit()
    results = {}
    failed = False
    for corner, _ in CROSSINGS:
        results[corner] = run_crossing(corner, arguments.cores)
        figures, errors, _ = results[corner]
        for _, bench, _ in BENCHES:
            if bench in errors or bench not in figures:
                failed = True
                print(f"{corner} {bench}: {cell_text(bench, [], figures, errors)}")
    write_report(results, started, source)
    print(f"wrote {OUTPUT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
