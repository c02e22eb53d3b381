#!/usr/bin/env python3
# Mirror copy gain by hand

import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402

BENCH = ROOT / "benches" / "mirror_copy.sp"
VIEWS = ROOT / "views"
KIT = "sky130A"
CORNER = "tt"
TEMP = 27.0
VDD = 1.2
VOUT = VDD / 2
OUTPUTS = 3
POINTS = 30
TOLERANCE = 0.10
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DEVICES = {
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
}


class HandCheckError(Exception):
    """The comparison could not be made, or it failed."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def model_library(pdk_root, kit=KIT):
    if not pdk_root:
        raise HandCheckError("PDK_ROOT is not set")
    library = Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise HandCheckError(f"no model library at {library}")
    return library


def control_block(body):
    return "\n".join([".control", "set num_threads=1", "set rndseed=1", body.strip(), ".endc"])


# Build and read the bench

def bench_deck(library, views=VIEWS, bench=BENCH):
    text = Path(bench).read_text()
    lines = text.splitlines()
    control = lines.index(".control")
    body = lines[control + 1:lines.index(".endc")]
    return "\n".join([
        "* Mirror copy error on the schematic views",
        f".param vdd={VDD}",
        f".temp {TEMP}",
        f".lib {library} {CORNER}",
        f".include {Path(views) / 'mirror_pfet.spice'}",
        f".include {Path(views) / 'mirror_nfet.spice'}",
        *lines[1:control],
        control_block("\n".join(body)),
        ".end",
        "",
    ])


def to_number(name, word):
    try:
        return spice.number(name, word)
    except spice.SpiceError as error:
        raise HandCheckError(str(error)) from None


def parse_bench(text):
    figures = spice.printed(text)
    result = {}
    for polarity in DEVICES:
        name = f"{polarity}_copy_err_pct"
        words = figures.get(name, [])
        if len(words) != OUTPUTS:
            raise HandCheckError(f"{name}: expected {OUTPUTS} outputs, found {len(words)}")
        diode = figures.get(f"{polarity}_diode_v", [])
        if len(diode) != 1:
            raise HandCheckError(f"{polarity}_diode_v: expected one value, found {len(diode)}")
        diode_v = to_number(f"{polarity}_diode_v", diode[0])
        if not 0 < diode_v < VOUT:
            raise HandCheckError(f"{polarity}_diode_v: {diode_v} V is outside 0 to {VOUT} V")
        result[polarity] = {
            "copy_err_pct": [to_number(name, word) for word in words],
            "diode_v": diode_v,
        }
    return result


# Build and read the device sweep

def device_deck(library, diode_v, points=POINTS):
    # Both devices sit at the diode's |Vgs| and sweep |Vds| from there to VDD/2.
    # Each drain source is placed across its own device, so its current is -Id for either polarity.
    pfet, nfet = diode_v["pfet"], diode_v["nfet"]
    sweeps = []
    for polarity, low in (("pfet", pfet), ("nfet", nfet)):
        step = (VOUT - low) / points
        sweeps += [
            f"dc V{polarity}ds {low:.9g} {VOUT:.9g} {step:.9g}",
            f"let {polarity}_id = -i(V{polarity}ds)",
            f"print {polarity}_id",
        ]
    return "\n".join([
        "* One drawn unit, W = 1 um, L = 2 um, Id against |Vds|",
        f".temp {TEMP}",
        f".lib {library} {CORNER}",
        f"Vtop top 0 {VDD}",
        f"Xpfet pdrain pgate top top {DEVICES['pfet']} w=1 l=2",
        f"Vpfetgs top pgate {pfet:.9g}",
        f"Vpfetds top pdrain {pfet:.9g}",
        f"Xnfet ndrain ngate 0 0 {DEVICES['nfet']} w=1 l=2",
        f"Vnfetgs ngate 0 {nfet:.9g}",
        f"Vnfetds ndrain 0 {nfet:.9g}",
        control_block("\n".join(["set width=200"] + sweeps)),
        ".end",
        "",
    ])


def parse_sweep(text, name, points=POINTS):
    # Take the rows of the printed table whose header names this sweep's current.
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if re.match(rf"^Index\s+v-sweep\s+{name}\s*$", line)]
    if len(header) != 1:
        raise HandCheckError(f"{name}: expected one printed table, found {len(header)}")
    vds, ids = [], []
    for line in lines[header[0] + 1:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        words = line.split()
        if not words[0].isdigit():
            break
        if len(words) != 3 or int(words[0]) != len(vds):
            raise HandCheckError(f"{name}: garbled row {line!r}")
        vds.append(to_number(name, words[1]))
        ids.append(to_number(name, words[2]))
    if len(vds) != points + 1:
        raise HandCheckError(f"{name}: expected {points + 1} points, found {len(vds)}")
    if abs(vds[-1] - VOUT) > 1e-6:
        raise HandCheckError(f"{name}: sweep ends at {vds[-1]} V, not {VOUT} V")
    if min(ids) <= 0:
        raise HandCheckError(f"{name}: drain current not positive")
    return vds, ids


# Fit and predict

def dibl_slope(vds, ids, ut):
    # Fit ln Id = a + (sigma / n Ut) Vds + ln(1 - exp(-Vds / Ut)) by least squares.
    if len(vds) != len(ids) or len(vds) < 2:
        raise HandCheckError("need at least two points to fit")
    ys = [math.log(i / (1 - math.exp(-v / ut))) for v, i in zip(vds, ids)]
    mean_x = sum(vds) / len(vds)
    mean_y = sum(ys) / len(ys)
    sxx = sum((x - mean_x) ** 2 for x in vds)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(vds, ys))
    if sxx == 0:
        raise HandCheckError("sweep has no span")
    return sxy / sxx


def predicted_error_pct(slope, diode_v, vout, ut):
    gain = math.exp(slope * (vout - diode_v)) * (1 - math.exp(-vout / ut)) / (1 - math.exp(-diode_v / ut))
    return 100 * (gain - 1)


def compare(predicted, simulated, tolerance=TOLERANCE):
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise HandCheckError(f"not finite: predicted {predicted}, simulated {simulated}")
    if predicted * simulated <= 0:
        raise HandCheckError(f"sign differs: predicted {predicted:.4g} %, simulated {simulated:.4g} %")
    if abs(predicted - simulated) > tolerance * abs(simulated):
        raise HandCheckError(
            f"predicted {predicted:.4g} % is more than {100 * tolerance:.0f} % away from simulated {simulated:.4g} %"
        )


# Run ngspice

def run_ngspice(deck, folder, name):
    try:
        return spice.run_text(deck, folder, name, timeout=300)
    except spice.SpiceError as error:
        raise HandCheckError(str(error)) from None


def progress(message):
    print(message, file=sys.stderr, flush=True)


def hand_check():
    library = model_library(os.environ.get("PDK_ROOT"))
    ut = thermal_voltage(TEMP)
    with tempfile.TemporaryDirectory(prefix="mirror_hand_") as folder:
        progress("running the mirror bench on the schematic views")
        bench = parse_bench(run_ngspice(bench_deck(library), folder, "bench"))

        progress("sweeping one W = 1 um, L = 2 um unit of each polarity")
        diode_v = {polarity: bench[polarity]["diode_v"] for polarity in DEVICES}
        sweep = run_ngspice(device_deck(library, diode_v), folder, "device")

        results = {}
        for polarity in DEVICES:
            vds, ids = parse_sweep(sweep, f"{polarity}_id")
            slope = dibl_slope(vds, ids, ut)
            results[polarity] = {
                "diode_v": diode_v[polarity],
                "slope": slope,
                "predicted": predicted_error_pct(slope, diode_v[polarity], VOUT, ut),
                "simulated": bench[polarity]["copy_err_pct"],
            }
    return results


def main():
    try:
        results = hand_check()
    except HandCheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failures = []
    for polarity, result in results.items():
        print(f"{polarity}_diode_vds_v = {result['diode_v']:.6g}")
        print(f"{polarity}_sigma_over_n_ut_per_v = {result['slope']:.6g}")
        print(f"{polarity}_predicted_copy_err_pct = {result['predicted']:.4f}")
        for index, simulated in enumerate(result["simulated"], start=1):
            print(f"{polarity}_out{index}_simulated_copy_err_pct = {simulated:.4f}")
            if simulated:
                difference = 100 * (result["predicted"] - simulated) / abs(simulated)
                print(f"{polarity}_out{index}_difference_pct = {difference:.2f}")
            try:
                compare(result["predicted"], simulated)
            except HandCheckError as error:
                failures.append(f"{polarity} out{index}: {error}")

    for failure in failures:
        print(f"fail: {failure}", file=sys.stderr)
    print(f"agreement = {'fail' if failures else 'pass'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
