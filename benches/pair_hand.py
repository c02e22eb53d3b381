#!/usr/bin/env python3
# Pair offset sigma by Pelgrom

import math
import os
import re
import statistics
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402

BENCH = ROOT / "benches" / "pair_offset.sp"
VIEWS = ROOT / "views"
KIT = "sky130A"
SECTION = "tt_mm"
TEMP = 27.0
VDD = 1.2
UNIT_W = 1.0
UNIT_L = 2.0
UNITS = 4
# A sigma from 60 samples has a standard error of 9.2 %. The tolerance is 3.3 of those, and a sigma
# of half or twice the prediction stays outside it by more than 3 of its own.
SAMPLES = 60
TOLERANCE = 0.30
SWEEP_MV = 60.0

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}
CELLS = {"nfet": "pair_nfet", "pfet": "pair_pfet"}


class HandCheckError(Exception):
    """The comparison could not be made, or it failed."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def to_number(name, word):
    try:
        return spice.number(name, word)
    except spice.SpiceError as error:
        raise HandCheckError(str(error)) from None


# Read the kit

def kit_library(pdk_root, kit=KIT):
    if not pdk_root:
        raise HandCheckError("PDK_ROOT is not set")
    library = Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise HandCheckError(f"no model library at {library}")
    return library


def library_section(text, name=SECTION):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise HandCheckError(f"the model library has no section {name}")
    return [line.strip() for line in match.group(1).splitlines() if line.strip().startswith(".")]


def section_parameter(lines, name):
    # The section must switch mismatch on and give its scale exactly once.
    found = [re.fullmatch(rf"\.param\s+{name}\s*=\s*(\S+)", line, re.I) for line in lines]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise HandCheckError(f"section {SECTION}: expected one {name}, found {len(found)}")
    return to_number(name, found[0])


def model_lines(library, lines):
    # Write the section out as the sign-off does, because ngspice reads .lib ten times slower.
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise HandCheckError(f"section {SECTION} includes {path}, which is missing")
            out.append(f".include {path}")
        elif words[0].lower() == ".lib":
            raise HandCheckError(f"section {SECTION} calls another section ({line}); write it out first")
        else:
            out.append(line)
    return out


def matching_constant(text, device):
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{device}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise HandCheckError(f"sw_mm_vth0_{device}: expected one value, found {len(found)}")
    value = to_number(f"sw_mm_vth0_{device}", found[0])
    if value <= 0:
        raise HandCheckError(f"sw_mm_vth0_{device}: not positive ({value})")
    return value


def mismatch_term(text, device):
    # Only a vth0 term scaled by 1/sqrt(l w mult) is understood; any other mismatch term is refused.
    bodies = re.findall(rf"^\.subckt\s+{device}\s(.*?)^\.ends\s+{device}\b", text, re.S | re.M | re.I)
    if len(bodies) != 1:
        raise HandCheckError(f"{device}: expected one subcircuit in the device models, found {len(bodies)}")
    active = "\n".join(line for line in bodies[0].splitlines() if not line.lstrip().startswith("*"))
    count = len(re.findall(r"MC_MM_SWITCH", active, re.I))
    if count != 1:
        raise HandCheckError(f"{device}: expected one mismatch term, found {count}")
    expected = (rf"sw_mm_vth0_{device}\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
                r"AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)")
    term = re.search(rf"delvto\s*=\s*\{{[^}}]*?({expected})", active, re.I)
    if not term:
        raise HandCheckError(f"{device}: the mismatch term is not sw_mm_vth0 * AGAUSS(0,1,1) / sqrt(l w mult) in delvto")
    return term.group(1)


def kit_mismatch(pdk_root, kit=KIT):
    library = kit_library(pdk_root, kit)
    lines = library_section(library.read_text())
    if section_parameter(lines, "MC_MM_SWITCH") != 1:
        raise HandCheckError(f"section {SECTION} does not switch mismatch on")
    factor = section_parameter(lines, "mismatch_factor")
    models = model_lines(library, lines)

    # Search every file that the section includes
    texts = []
    for line in models:
        if line.startswith(".include "):
            try:
                texts.append(Path(line.split(maxsplit=1)[1]).read_text())
            except OSError as error:
                raise HandCheckError(f"cannot read {line}: {error}") from error
    text = "\n".join(texts)

    kit_values = {"mismatch_factor": factor, "models": models}
    for polarity, device in DEVICES.items():
        kit_values[polarity] = {
            "a_vt": matching_constant(text, device),
            "term": mismatch_term(text, device),
        }
    return kit_values


# Estimate by Pelgrom

def offset_sigma_mv(a_vt, factor=1.0, width=UNIT_W, length=UNIT_L, units=UNITS):
    # Each unit draws its own vth0 shift. In weak inversion the parallel units' currents add, so the
    # device's shift is the units' mean to first order and its sigma falls by sqrt(units).
    if min(a_vt, factor, width, length, units) <= 0:
        raise HandCheckError("mismatch constant, factor and unit size must be positive")
    unit = factor * a_vt / math.sqrt(width * length)
    return 1e3 * math.sqrt(2) * unit / math.sqrt(units)


# Run the bench per sample

def sample_deck(models, seed, bench=None, views=None):
    bench = Path(bench or BENCH)
    cells = [Path(views or VIEWS) / f"{cell}.spice" for cell in CELLS.values()]
    for path in [bench, *cells]:
        if not path.is_file():
            raise HandCheckError(f"{path} is missing")
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise HandCheckError(f"{bench} has no title line")
    return "\n".join([
        f"* Pair offset, mismatch sample {seed}",
        *models,
        f".option seed={seed}",
        f".temp {TEMP}",
        f".param vdd={VDD}",
        *(f".include {path}" for path in cells),
        *lines[1:],
        "",
    ])


def parse_sample(text):
    try:
        figures = spice.figures(text, [f"{polarity}_offset_mv" for polarity in DEVICES])
    except spice.SpiceError as error:
        raise HandCheckError(str(error)) from None
    offsets = {}
    for polarity in DEVICES:
        name = f"{polarity}_offset_mv"
        value = figures[name]
        if abs(value) >= SWEEP_MV:
            raise HandCheckError(f"{name}: {value} mV is outside the sweep")
        offsets[polarity] = value
    return offsets


def run_ngspice(deck, folder, name):
    try:
        return spice.run_text(deck, folder, name, timeout=120)
    except spice.SpiceError as error:
        raise HandCheckError(str(error)) from None


def run_samples(models, samples, folder):
    offsets = {polarity: [] for polarity in DEVICES}
    for seed in range(1, samples + 1):
        found = parse_sample(run_ngspice(sample_deck(models, seed), folder, f"sample{seed}"))
        for polarity, value in found.items():
            offsets[polarity].append(value)
        if seed % 10 == 0 or seed == samples:
            progress(f"  {seed} of {samples} samples")
    return offsets


def sample_sigma(values):
    if len(values) < 2:
        raise HandCheckError(f"a sigma needs two samples or more, got {len(values)}")
    if len(set(values)) == 1:
        raise HandCheckError("every sample gave the same offset, so mismatch did not act")
    return statistics.stdev(values)


def standard_error(samples):
    # Relative standard error of a sample sigma from a normal population
    if samples < 2:
        raise HandCheckError(f"a sigma needs two samples or more, got {samples}")
    return 1 / math.sqrt(2 * (samples - 1))


def compare(predicted, simulated, tolerance=TOLERANCE):
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise HandCheckError(f"not finite: predicted {predicted}, simulated {simulated}")
    if predicted <= 0 or simulated <= 0:
        raise HandCheckError(f"a sigma must be positive: predicted {predicted}, simulated {simulated}")
    if abs(simulated / predicted - 1) > tolerance:
        raise HandCheckError(
            f"simulated {simulated:.4g} mV is more than {100 * tolerance:.0f} % away from predicted {predicted:.4g} mV"
        )


def hand_check(samples=SAMPLES):
    progress(f"reading the {SECTION} mismatch terms of {KIT}")
    kit = kit_mismatch(os.environ.get("PDK_ROOT"))
    results = {}
    for polarity in DEVICES:
        results[polarity] = {
            "a_vt": kit[polarity]["a_vt"],
            "predicted": offset_sigma_mv(kit[polarity]["a_vt"], kit["mismatch_factor"]),
        }

    progress(f"running the pair bench on the schematic views, {samples} mismatch samples at tt")
    with tempfile.TemporaryDirectory(prefix="pair_hand_") as folder:
        offsets = run_samples(kit["models"], samples, folder)
    for polarity, values in offsets.items():
        results[polarity]["mean"] = statistics.fmean(values)
        results[polarity]["simulated"] = sample_sigma(values)
        results[polarity]["samples"] = len(values)
    return results


def main():
    try:
        results = hand_check()
    except HandCheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failures = []
    for polarity, result in results.items():
        print(f"{polarity}_a_vt_mv_um = {1e3 * result['a_vt']:.4g}")
        print(f"{polarity}_predicted_sigma_mv = {result['predicted']:.4f}")
        print(f"{polarity}_simulated_sigma_mv = {result['simulated']:.4f}")
        print(f"{polarity}_simulated_mean_mv = {result['mean']:.4f}")
        print(f"{polarity}_difference_pct = {100 * (result['simulated'] / result['predicted'] - 1):.2f}")
        try:
            compare(result["predicted"], result["simulated"])
        except HandCheckError as error:
            failures.append(f"{polarity}: {error}")
    error_pct = 100 * standard_error(next(iter(results.values()))["samples"])
    print(f"sigma_standard_error_pct = {error_pct:.2f}")

    for failure in failures:
        print(f"fail: {failure}", file=sys.stderr)
    print(f"agreement = {'fail' if failures else 'pass'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
