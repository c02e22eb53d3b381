#!/usr/bin/env python3
# Capacitor array ratio bench

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402

CELL = "caps_8p8"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
BOTTOM = "vss"
FREQUENCY = 1e6


class BenchError(Exception):
    """The netlist or the simulation could not be read."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Read the netlist

def read_netlist(path, cell=CELL):
    """Ports of the cell and its MIM units per top net; refuse a netlist without them."""
    try:
        text = Path(path).read_text()
    except (OSError, TypeError) as error:
        raise BenchError(f"cannot read the netlist {path!r}: {error}") from None

    # Join continuation lines, then find the cell's subcircuit
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"{path} holds {len(starts)} subcircuits named {cell}, not one")
    ports = lines[starts[0]].split()[2:]
    if BOTTOM not in ports or len(ports) < 3:
        raise BenchError(f"{cell} has ports {' '.join(ports) or 'none'}; it needs {BOTTOM} and two top nets")

    # Count the units on each top net
    ends = [index for index, line in enumerate(lines[starts[0]:], start=starts[0]) if re.match(r"^\s*\.ends", line, re.I)]
    if not ends:
        raise BenchError(f"{cell} has no .ends")
    units = {port: 0 for port in ports if port != BOTTOM}
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0][0] in "Xx" and MODEL in words:
            nets = words[1:words.index(MODEL)]
            if len(nets) != 2:
                raise BenchError(f"unparsed capacitor line: {line.strip()!r}")
            if nets[1] == BOTTOM and nets[0] in units:
                units[nets[0]] += 1
    empty = [net for net, count in units.items() if count == 0]
    if empty:
        raise BenchError(f"no {MODEL} unit from {', '.join(empty)} to {BOTTOM}")
    return ports, units


# Build and run the deck

def deck(header, netlist, ports, cell=CELL, frequency=FREQUENCY):
    """Drive each top net in turn with 1 V AC, the other ports held at 0, and print the currents."""
    tops = [port for port in ports if port != BOTTOM]
    nodes = ["0" if port == BOTTOM else port for port in ports]
    lines = [f"* Capacitor array {cell}: top-plate capacitance at {frequency:g} Hz",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"Xdut {' '.join(nodes)} {cell}",
             *(f"V{net} {net} 0 dc 0 ac 0" for net in tops),
             ".control",
             "set num_threads=1"]
    for driven in tops:
        lines += [f"alter @V{other}[acmag] = {1 if other == driven else 0}" for other in tops]
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for net in tops:
            sign = "-" if net == driven else ""
            lines.append(f"let q_{driven}_{net} = {sign}imag(i(V{net})) / (2 * pi * {frequency:g})")
            lines.append(f"print q_{driven}_{net}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, folder):
    try:
        return spice.run_text(text, folder, "caps_ratio", timeout=300)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def parse_charges(text, tops):
    """Capacitance in F for every (driven, other) pair of top nets."""
    pairs = [(driven, net) for driven in tops for net in tops]
    try:
        found = spice.figures(text, [f"q_{driven}_{net}" for driven, net in pairs])
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return {(driven, net): found[f"q_{driven}_{net}"] for driven, net in pairs}


# Figures

def figures(charges, units):
    """Capacitance of each top net to all other ports, the c1-c2 coupling and the ratio error."""
    tops = list(units)
    values = {}
    for net in tops:
        total = charges[(net, net)]
        if total <= 0:
            raise BenchError(f"{net} shows {total:g} F, not a capacitance")
        values[f"caps_{net}_pf"] = total * 1e12
        values[f"caps_{net}_units"] = units[net]
    first, second = tops[0], tops[1]
    values["caps_c1_c2_ff"] = charges[(first, second)] * 1e15
    values["caps_ratio_err_pct"] = ratio_error(values[f"caps_{first}_pf"], values[f"caps_{second}_pf"])
    return values


def ratio_error(first, second):
    """100 (C1/C2 - 1), for two capacitors of equal unit count."""
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0 or second <= 0:
        raise BenchError(f"cannot take a ratio of {first!r} and {second!r}")
    return 100 * (first / second - 1)


def main():
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR") or "."
        if not header or not Path(header).is_file():
            raise BenchError(f"SIGNOFF_HEADER {header!r} is not a file")
        progress(f"reading {netlist}")
        ports, units = read_netlist(netlist)
        progress(f"{CELL}: ports {' '.join(ports)}, units {units}")
        tops = [port for port in ports if port != BOTTOM]
        charges = parse_charges(run_ngspice(deck(header, netlist, ports), folder), tops)
        values = figures(charges, units)
    except BenchError as error:
        print(f"caps_ratio: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
