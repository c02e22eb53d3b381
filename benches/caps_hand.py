#!/usr/bin/env python3
# Capacitor array by hand

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402

BENCH = ROOT / "benches" / "caps_ratio.py"
VIEW = ROOT / "views" / "caps_8p8.spice"
KIT = "sky130A"
CORNER = "tt"
TEMP = 27.0

# caps_8p8: c1 is 8 units of 10 x 10 um
UNITS = 8
WIDTH = 10.0
HEIGHT = 10.0

# The extracted wiring adds about 8 % to c1, so 10 % still catches a factor of 2 with room
TOLERANCE = 0.10


class HandCheckError(Exception):
    """The comparison could not be made, or it failed."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Read the kit's MIM coefficients

def model_library(pdk_root, kit=KIT):
    if not pdk_root:
        raise HandCheckError("PDK_ROOT is not set")
    library = Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise HandCheckError(f"no model library at {library}")
    return library


def section_files(library, corner=CORNER):
    """Files that the corner's section of the model library includes."""
    text = Path(library).read_text()
    match = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise HandCheckError(f"{library} has no section {corner}")
    files = []
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            files.append(Path(library).parent / words[1].strip("\"'"))
    if not files:
        raise HandCheckError(f"section {corner} of {library} includes no file")
    return files


def parameter(texts, name):
    """The one value given to a parameter across the texts, as a number."""
    pattern = re.compile(rf"^\s*(?:\.param|\+)\s*{name}\s*=\s*(\S+?)\s*(?:;.*)?$", re.M | re.I)
    words = {word for text in texts for word in pattern.findall(text)}
    if not words:
        raise HandCheckError(f"{name} is not set in the {CORNER} section")
    if len(words) > 1:
        raise HandCheckError(f"{name} is set to {', '.join(sorted(words))} in the {CORNER} section")
    word = words.pop()
    if not re.fullmatch(spice.NUMBER, word):
        raise HandCheckError(f"{name} = {word!r} is not a number")
    return float(word)


def coefficients(library, corner=CORNER):
    """Area (F/um2) and perimeter (F/um) coefficients of cap_mim_m3_1 at the corner."""
    texts = []
    for path in section_files(library, corner):
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise HandCheckError(f"cannot read {path}: {error}") from None
    area, perimeter = parameter(texts, "camimc"), parameter(texts, "cpmimc")
    if not (0 < area < 1e-13 and 0 <= perimeter < 1e-13):
        raise HandCheckError(f"camimc = {area:g} F/um2 and cpmimc = {perimeter:g} F/um are out of range")
    return area, perimeter


def unit_capacitance(width, height, area, perimeter):
    """C = Ca W H + Cp 2 (W + H), in F."""
    return area * width * height + perimeter * 2 * (width + height)


# Run and read the bench

def run_bench(library, netlist, folder):
    """Run caps_ratio.py on a netlist with a typical-corner header, as signoff would."""
    header = Path(folder) / "header.spice"
    header.write_text(f".lib {library} {CORNER}\n.temp {TEMP}\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=CORNER)
    try:
        done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise HandCheckError("the bench timed out") from None
    if done.returncode != 0:
        raise HandCheckError(f"the bench exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def parse_bench(text):
    """c1 in pF and its unit count from the bench's printed figures."""
    try:
        values = spice.figures(text, ["caps_c1_pf", "caps_c1_units"])
    except spice.SpiceError as error:
        raise HandCheckError(str(error)) from None
    if values["caps_c1_pf"] <= 0:
        raise HandCheckError(f"caps_c1_pf: {values['caps_c1_pf']} pF is not a capacitance")
    if values["caps_c1_units"] != UNITS:
        raise HandCheckError(f"caps_c1_units: the bench counted {values['caps_c1_units']:g} units, not {UNITS}")
    return values["caps_c1_pf"]


def compare(predicted, simulated, tolerance=TOLERANCE):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or predicted <= 0 or simulated <= 0:
        raise HandCheckError(f"not a capacitance: predicted {predicted}, simulated {simulated}")
    if abs(predicted - simulated) > tolerance * simulated:
        raise HandCheckError(f"hand {predicted:.4g} pF is more than {100 * tolerance:.0f} % away "
                             f"from the bench's {simulated:.4g} pF")


def hand_check(netlist=VIEW):
    library = model_library(os.environ.get("PDK_ROOT"))
    progress(f"reading the {CORNER} MIM coefficients from {library}")
    area, perimeter = coefficients(library)
    unit = unit_capacitance(WIDTH, HEIGHT, area, perimeter)
    with tempfile.TemporaryDirectory(prefix="caps_hand_") as folder:
        progress(f"running the bench on {netlist}")
        simulated = parse_bench(run_bench(library, Path(netlist).resolve(), folder))
    return {"area": area, "perimeter": perimeter, "unit_ff": unit * 1e15,
            "hand_pf": UNITS * unit * 1e12, "bench_pf": simulated}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare c1 of caps_8p8 with area and perimeter by hand.")
    parser.add_argument("netlist", nargs="?", default=str(VIEW), help="netlist of caps_8p8 (default: the view)")
    args = parser.parse_args(argv)
    try:
        result = hand_check(args.netlist)
    except HandCheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"hand_camimc_f_per_um2 = {result['area']:.6g}")
    print(f"hand_cpmimc_f_per_um = {result['perimeter']:.6g}")
    print(f"hand_unit_ff = {result['unit_ff']:.6g}")
    print(f"hand_c1_pf = {result['hand_pf']:.6g}")
    print(f"bench_c1_pf = {result['bench_pf']:.6g}")
    print(f"difference_pct = {100 * (result['bench_pf'] / result['hand_pf'] - 1):.3f}")
    try:
        compare(result["hand_pf"], result["bench_pf"])
    except HandCheckError as error:
        print(f"fail: {error}", file=sys.stderr)
        print("agreement = fail")
        return 1
    print("agreement = pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
