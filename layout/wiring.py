#!/usr/bin/env python3
# ============================================================================
# wiring.py    extracted wiring of the sense amplifier's inner nets
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "cells"

# ----------------------------------------------------------------------------
# SPICE input
# ----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WiringError(Exception):
    pass


def lines(text):
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def value(word):
    text = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise WiringError(f"cannot read the value {word!r}")


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}")


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    body = None
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, body = [word for word in words[2:] if "=" not in word], []
        elif head == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise WiringError(f"no subcircuit {name}")


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def inner_nets(block, schematics=SCHEMATICS):
    """Nets of a block's schematic that are not its ports."""
    ports, body = subckt(read(pathlib.Path(schematics) / f"{block}.spice"), block)
    nets = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            nets.update(words[1:-1])
    inner = sorted(nets - set(ports), key=str.lower)
    if not inner:
        raise WiringError(f"{block} has no inner net")
    return inner


def instances(top, block, schematics=SCHEMATICS):
    _, body = subckt(read(pathlib.Path(schematics) / f"{top}.spice"), top)
    found = [line.split()[0] for line in body
             if line[0].lower() == "x" and line.split()[-1].lower() == block.lower()]
    if not found:
        raise WiringError(f"{top} holds no {block}")
    return found


def wiring(netlist, top, nets):
    """Sum of the extracted capacitors on each net, in fF."""
    _, body = subckt(read(netlist), top)
    totals = {net.lower(): 0.0 for net in nets}
    seen = set()
    capacitors = 0
    for line in body:
        words = line.split()
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise WiringError(f"cannot read the capacitor {line!r}")
            capacitors += 1
            for net in {words[1].lower(), words[2].lower()}:
                if net in totals:
                    totals[net] += value(words[3]) * 1e15
                    seen.add(net)
    if not capacitors:
        raise WiringError(f"{netlist} holds no wiring capacitance")
    missing = [net for net in nets if net.lower() not in seen]
    if missing:
        raise WiringError(f"no wiring capacitance on {', '.join(missing)} in {netlist}")
    return {net: totals[net.lower()] for net in nets}


def sense_wiring(netlist, top="nosdl_column", block="nosdl_sense", schematics=SCHEMATICS):
    nets = [f"{instance}_{net}" for instance in instances(top, block, schematics)
            for net in inner_nets(block, schematics)]
    return wiring(netlist, top, nets)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    options = {"--cells": SCHEMATICS, "--top": "nosdl_column"}
    while len(arguments) >= 3 and arguments[-2] in options:
        options[arguments[-2]] = arguments[-1]
        arguments = arguments[:-2]
    if len(arguments) != 1:
        sys.exit("usage: wiring.py EXTRACTED [--cells DIR] [--top COLUMN]")
    try:
        totals = sense_wiring(arguments[0], top=options["--top"], schematics=options["--cells"])
    except WiringError as error:
        sys.exit(f"wiring.py: {error}")
    for net, total in totals.items():
        print(f"{net:16s} {total:7.3f} fF", file=sys.stderr)
    print(f"sense_wiring_max_ff = {max(totals.values()):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
