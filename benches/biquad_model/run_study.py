#!/usr/bin/env python3
# Behavioural biquad study

import argparse
import math
import re
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402

MODEL = HERE / "biquad.cir"
DEFAULT_OUT = ROOT / "build" / "biquad_study"

FIGURE = re.compile(r"^([a-z][\w.]*) = (\S+)$")
FIGURE_START = re.compile(r"^[a-z][\w.]* = ")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PARAMETER = re.compile(r"^([a-z]\w*)=([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# mode table: weights of the input into node 3 (in1), node 1 (in2) and out (in3), DC gain
MODES = {
    "lp": ((0, 1, 0), 1.0),
    "hp": ((1, -1, 1), 0.0),
    "bp": ((1, 0, 0), 0.0),
    "br": ((1, 0, 1), 1.0),
    "ap": ((2, 0, 1), 1.0),
}
CHECK_RATIOS = ("0.1", "0.5", "1", "2", "10")
THD_POINTS = {
    "lp": ("lp_0.1",),
    "br": ("br_0.1",),
    "bp": ("bp_1",),
    "hp": ("hp_10",),
    "ap": ("ap_0.1", "ap_1", "ap_10"),
}
BENCHES = ("modes", "step", "startup", "thd", "offset", "range")
SERVO_KEYS = ("kp", "ki", "ko", "slim")

F0_GRID = (1e3, 5e3, 10e3)
Q_GRID = (1.0, 2.0, 4.0, 8.0)
DEMO = (5e3, 2.0)

# bounds
DB_BOUND = 0.2
FORMULA_FLOOR = 0.01
SERVO_BAND = 0.02
AGREEMENT_DB = 0.01
F0_Q_PCT = 1.0
DEMO_Q_PCT = 5.0
RAIL_MARGIN_V = 0.1
DRIFT_MV = 0.01
STARTUP_MV = 1.0
THD_PCT = 1.0
SERVO_V3_MV = 0.1
OFFSET_PCT = 5.0

# demo point's Q bias, from the translinear Q transconductor
IREF = 40e-9
IQ = 20e-9


class StudyError(Exception):
    """The study could not produce a figure it needs."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Read the model's parameters

def to_number(text):
    match = PARAMETER.match(f"x={text}")
    if not match:
        raise StudyError(f"cannot read the number {text!r}")
    return float(match.group(2)) * SUFFIX.get((match.group(3) or "").lower(), 1.0)


def model_parameters(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            match = PARAMETER.match(word)
            if match:
                scale = SUFFIX.get((match.group(3) or "").lower(), 1.0)
                values[match.group(1).lower()] = float(match.group(2)) * scale
    return values


def read_model(path=MODEL):
    if not path.is_file():
        raise StudyError(f"{path}: no model")
    values = model_parameters(path.read_text())
    needed = ("n", "tempc", "c", "cs", "vcm", "vdd", "gleak") + SERVO_KEYS
    missing = [name for name in needed if name not in values]
    if missing:
        raise StudyError(f"{path.name}: no plain .param for {', '.join(missing)}")
    return values


def linear_range(model):
    thermal = 1.380649e-23 * (model["tempc"] + 273.15) / 1.602176634e-19
    return 2 * model["n"] * thermal


# Formulas and the linear model

def formula(mode, frequency, f0, q):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    denominator = s * s + s * w0 / q + w0 * w0
    numerator = {
        "lp": w0 * w0,
        "hp": s * s,
        "bp": -s * w0 / q,
        "br": s * s + w0 * w0,
        "ap": s * s - s * w0 / q + w0 * w0,
    }[mode]
    return numerator / denominator


def state_matrix(model, f0, q):
    c, cs, leak = model["c"], model["cs"], model["gleak"]
    g = 2 * math.pi * f0 * c
    gb, gp, gi, go = g / q, g / model["kp"], g / model["ki"], g / model["ko"]
    return [
        [-leak / c, -g / c, gb / c, 0.0],
        [g / c, -leak / c, 0.0, 0.0],
        [0.0, g / c, -(gb + gp + leak) / c, -go / c],
        [0.0, 0.0, gi / cs, -leak / cs],
    ]


def solve(matrix, vector):
    size = len(matrix)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise StudyError("singular state matrix")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[r][k] -= factor * rows[column][k]
    result = [0j] * size
    for r in range(size - 1, -1, -1):
        known = sum(rows[r][k] * result[k] for k in range(r + 1, size))
        result[r] = (rows[r][size] - known) / rows[r][r]
    return result


def model_response(model, mode, frequency, f0, q):
    (in1, in2, in3), _ = MODES[mode]
    matrix = state_matrix(model, f0, q)
    s = 2j * math.pi * frequency
    system = [[(s if i == j else 0) - matrix[i][j] for j in range(4)] for i in range(4)]
    drive = [in2 / model["c"], 0, in1 / model["c"], 0]
    v1, v2, v3, vs = solve(system, drive)
    g = 2 * math.pi * f0 * model["c"]
    return in3 + g * v2 - g / q * v3


def characteristic(matrix):
    # Faddeev-LeVerrier: coefficients of det(sI - A), highest power first
    size = len(matrix)
    identity = [[1.0 if i == j else 0.0 for j in range(size)] for i in range(size)]
    product = [row[:] for row in identity]
    coefficients = [1.0]
    for k in range(1, size + 1):
        product = [[sum(matrix[i][m] * product[m][j] for m in range(size)) for j in range(size)]
                   for i in range(size)]
        coefficient = -sum(product[i][i] for i in range(size)) / k
        coefficients.append(coefficient)
        for i in range(size):
            product[i][i] += coefficient
    return coefficients


def polynomial(coefficients, x):
    value = 0j
    for coefficient in coefficients:
        value = value * x + coefficient
    return value


def roots(coefficients, sweeps=500):
    lead = coefficients[0]
    monic = [c / lead for c in coefficients]
    degree = len(monic) - 1
    guesses = [(0.4 + 0.9j) ** k for k in range(degree)]
    for _ in range(sweeps):
        moved = 0.0
        for i in range(degree):
            others = 1
            for j in range(degree):
                if j != i:
                    others *= guesses[i] - guesses[j]
            step = polynomial(monic, guesses[i]) / others
            guesses[i] -= step
            moved = max(moved, abs(step))
        if moved < 1e-15:
            break
    return guesses


def poles(model, f0, q):
    # scale by w0 so that every coefficient stays near one
    w0 = 2 * math.pi * f0
    matrix = [[value / w0 for value in row] for row in state_matrix(model, f0, q)]
    return [w0 * root for root in roots(characteristic(matrix))]


def servo_poles(model, f0, q):
    w0 = 2 * math.pi * f0
    slow = sorted((p for p in poles(model, f0, q) if abs(p) < 0.1 * w0), key=abs)
    if len(slow) != 2:
        raise StudyError(f"expected two servo poles below f0/10, found {len(slow)}")
    return slow


# Pick the worst of a set

def worst_abs(values):
    if not values:
        raise StudyError("nothing to compare")
    return max(values, key=lambda item: abs(item[1]))


def worst_high(values):
    if not values:
        raise StudyError("nothing to compare")
    return max(values, key=lambda item: item[1])


def worst_low(values):
    if not values:
        raise StudyError("nothing to compare")
    return min(values, key=lambda item: item[1])


def db(value):
    return 20 * math.log10(abs(value))


def db_errors(mode, measured, f0, q):
    """dB of measured against the formula, where the formula is above the floor."""
    errors = []
    for frequency, level in measured:
        expected = abs(formula(mode, frequency, f0, q))
        if expected >= FORMULA_FLOOR:
            errors.append((frequency, level - db(expected)))
    return errors


# Run ngspice and read its figures

def parse_figures(text, where):
    figures = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not FIGURE_START.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise StudyError(f"{where}: unparsed line '{line}'")
        try:
            value = spice.number(match.group(1), match.group(2))
        except spice.SpiceError:
            raise StudyError(f"{where}: unparsed value in '{line}'") from None
        if match.group(1) in figures:
            raise StudyError(f"{where}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise StudyError(f"{where}: no figure for {shown}")


def number_text(value):
    return f"{value:.10g}"


def label(f0, q):
    return f"f{f0 / 1e3:g}k_q{q:g}"


def write_wrapper(folder, bench, f0, q, servo):
    path = folder / f"{bench}_{label(f0, q)}.sp"
    settings = " ".join(f"{key}={number_text(value)}" for key, value in servo.items())
    path.write_text(
        f"* {bench} at f0 = {f0:g} Hz, Q = {q:g}, generated by benches/biquad_model/run_study.py\n"
        f".include {HERE / (bench + '.sp')}\n"
        f".param f0={number_text(f0)} q={number_text(q)} {settings}\n"
    )
    return path


def run_deck(path, timeout=600):
    started = time.monotonic()
    try:
        text = spice.run(path, timeout=timeout)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    elapsed = time.monotonic() - started
    return parse_figures(text, path.name), elapsed


def check_condition(figures, f0, q, where):
    require(figures, ["f0_hz", "q"], where)
    if abs(figures["f0_hz"] / f0 - 1) > 1e-5 or abs(figures["q"] / q - 1) > 1e-5:
        raise StudyError(f"{where}: ran at f0 = {figures['f0_hz']:g} Hz, Q = {figures['q']:g} "
                         f"instead of {f0:g} Hz, {q:g}")


# Checks

class Ledger:
    def __init__(self, out=print):
        self.out = out
        self.count = 0
        self.misses = []

    def figure(self, name, value):
        self.out(f"{name} = {value:.6g}")

    def check(self, name, passed, detail):
        self.count += 1
        if not passed:
            self.misses.append(name)
        self.out(f"check {name}: {'pass' if passed else 'MISS'} ({detail})")
        return passed

    def at_most(self, name, value, bound, unit=""):
        return self.check(name, value <= bound, f"{value:.4g}{unit} vs at most {bound:g}{unit}")

    def at_least(self, name, value, bound, unit=""):
        return self.check(name, value >= bound, f"{value:.4g}{unit} vs at least {bound:g}{unit}")


# Evaluate each bench

def evaluate_modes(figures, model, f0, q, servo, ledger, tag, where):
    names = ["kp", "ki", "ko", "servo_limit", "bp_f0_hz", "bp_q"]
    for mode in MODES:
        names += [f"{mode}_in1", f"{mode}_in2", f"{mode}_in3", f"{mode}_dc_gain", f"{mode}_low_points"]
        names += [f"{mode}_db_at_{ratio}" for ratio in CHECK_RATIOS]
    require(figures, names, where)
    for key, printed in (("kp", "kp"), ("ki", "ki"), ("ko", "ko"), ("slim", "servo_limit")):
        if abs(figures[printed] / servo[key] - 1) > 1e-5:
            raise StudyError(f"{where}: ran with {key} = {figures[printed]:g}, not {servo[key]:g}")

    summary = {}
    for mode, (weights, dc_table) in MODES.items():
        read = tuple(figures[f"{mode}_in{k}"] for k in (1, 2, 3))
        if read != weights:
            raise StudyError(f"{where}: {mode} weights {read} differ from the mode table {weights}")

        # DC gain against the table
        gain = figures[f"{mode}_dc_gain"]
        ledger.figure(f"{tag}.{mode}.dc_gain", gain)
        if dc_table:
            error = db(gain / dc_table) if gain else math.inf
            ledger.at_most(f"{tag}.{mode}.dc_gain", abs(error), DB_BOUND, " dB")
        else:
            ledger.at_most(f"{tag}.{mode}.dc_gain", abs(gain), 10 ** (DB_BOUND / 20) - 1, " of unit gain")

        # response at fixed fractions of f0
        points = [(float(r) * f0, figures[f"{mode}_db_at_{r}"]) for r in CHECK_RATIOS]
        frequency, error = worst_abs(db_errors(mode, points, f0, q))
        ledger.figure(f"{tag}.{mode}.response_db", error)
        ledger.at_most(f"{tag}.{mode}.response", abs(error), DB_BOUND, " dB")
        if mode == "br":
            ledger.figure(f"{tag}.br.notch_db", figures["br_db_at_1"])

        # excess over the formula below f0/5
        count = int(figures[f"{mode}_low_points"])
        low_names = [f"{mode}_low_{kind}_{j}" for j in range(count) for kind in ("hz", "db")]
        require(figures, low_names, where)
        sweep = [(figures[f"{mode}_low_hz_{j}"], figures[f"{mode}_low_db_{j}"]) for j in range(count)]
        frequency, excess = worst_high(db_errors(mode, sweep, f0, q))
        ledger.figure(f"{tag}.{mode}.bump_db", excess)
        ledger.figure(f"{tag}.{mode}.bump_hz", frequency)
        ledger.at_most(f"{tag}.{mode}.bump", excess, DB_BOUND, " dB")
        servo_band = [(hz, level) for hz, level in sweep if hz <= SERVO_BAND * f0]
        if db_errors(mode, servo_band, f0, q):
            ledger.figure(f"{tag}.{mode}.servo_band_excess_db",
                          worst_high(db_errors(mode, servo_band, f0, q))[1])

        # the state matrix must describe the deck
        agreement = [(hz, level - db(model_response(model, mode, hz, f0, q))) for hz, level in
                     points + sweep if abs(formula(mode, hz, f0, q)) >= FORMULA_FLOOR]
        frequency, difference = worst_abs(agreement)
        ledger.figure(f"{tag}.{mode}.model_agreement_db", difference)
        ledger.at_most(f"{tag}.{mode}.model_agreement", abs(difference), AGREEMENT_DB, " dB")
        summary[mode] = {"gain": gain, "response": error, "bump": excess}

    # band-pass centre and Q
    centre, quality = figures["bp_f0_hz"], figures["bp_q"]
    ledger.figure(f"{tag}.bp.f0_hz", centre)
    ledger.figure(f"{tag}.bp.q", quality)
    shift = 100 * max(abs(centre / f0 - 1), abs(quality / q - 1))
    ledger.at_most(f"{tag}.f0_q", shift, F0_Q_PCT, " %")
    summary["f0"] = centre
    summary["q"] = quality
    return summary


def evaluate_poles(model, f0, q, ledger, tag):
    w0 = 2 * math.pi * f0
    found = poles(model, f0, q)
    largest = max(p.real for p in found) / w0
    ledger.figure(f"{tag}.poles_max_real_over_w0", largest)
    ledger.check(f"{tag}.poles", largest < 0, f"{largest:.4g} vs below 0")
    return largest


def evaluate_step(figures, vlin_mv, ledger, tag, where):
    names = ["step_level", "step_stop_s"]
    for mode in MODES:
        names += [f"{mode}_step_{kind}" for kind in (
            "v1_mv", "v2_mv", "v3_mv", "vs_mv", "rail_margin_v", "drift_mv", "settle_s", "window_s",
            "gain", "servo_drive", "v3_peak_mv", "servo_balance")]
    require(figures, names, where)
    summary = {}
    for mode in MODES:
        key = f"{mode}_step_"
        worst = max(abs(figures[key + node]) for node in ("v1_mv", "v2_mv", "v3_mv"))
        margin = figures[key + "rail_margin_v"]
        drift = figures[key + "drift_mv"]
        ledger.figure(f"{tag}.{mode}.step_worst_mv", worst)
        ledger.figure(f"{tag}.{mode}.step_vs_mv", figures[key + "vs_mv"])
        ledger.figure(f"{tag}.{mode}.step_rail_margin_v", margin)
        ledger.figure(f"{tag}.{mode}.step_drift_mv", drift)
        ledger.figure(f"{tag}.{mode}.step_settle_s", figures[key + "settle_s"])
        ledger.figure(f"{tag}.{mode}.step_window_s", figures[key + "window_s"])
        ledger.figure(f"{tag}.{mode}.step_servo_drive", figures[key + "servo_drive"])
        ledger.figure(f"{tag}.{mode}.step_v3_peak_mv", figures[key + "v3_peak_mv"])
        ledger.figure(f"{tag}.{mode}.step_servo_balance", figures[key + "servo_balance"])
        passed = worst <= vlin_mv and margin >= RAIL_MARGIN_V and drift <= DRIFT_MV
        ledger.check(f"{tag}.{mode}.step", passed,
                     f"worst {worst:.4g} mV vs at most {vlin_mv:.4g} mV, rail margin {margin:.3g} V vs "
                     f"at least {RAIL_MARGIN_V:g} V, drift {drift:.3g} mV vs at most {DRIFT_MV:g} mV")
        summary[mode] = {"worst": worst, "passed": passed, "settle": figures[key + "settle_s"],
                         "margin": margin, "drift": drift}
    return summary


def evaluate_startup(figures, vcm_mv, ledger, tag, where):
    names = ["startup_stop_s"]
    for rail in ("vdd", "vss"):
        names += [f"startup_{rail}_{kind}" for kind in ("start_v", "worst_mv", "vs_mv", "drift_mv", "return_s")]
    require(figures, names, where)
    summary = {}
    for rail in ("vdd", "vss"):
        key = f"startup_{rail}_"
        worst, drift = figures[key + "worst_mv"], figures[key + "drift_mv"]
        for kind in ("start_v", "worst_mv", "vs_mv", "drift_mv", "return_s"):
            ledger.figure(f"{tag}.startup_{rail}.{kind}", figures[key + kind])
        servo = abs(figures[key + "vs_mv"])
        clear = vcm_mv - 1e3 * RAIL_MARGIN_V
        passed = worst <= STARTUP_MV and servo <= clear and drift <= DRIFT_MV
        ledger.check(f"{tag}.startup_{rail}", passed,
                     f"worst {worst:.3g} mV vs at most {STARTUP_MV:g} mV, Vs at {servo:.3g} mV vs at most "
                     f"{clear:g} mV, drift {drift:.3g} mV vs at most {DRIFT_MV:g} mV")
        summary[rail] = {"worst": worst, "back": figures[key + "return_s"], "passed": passed}
    return summary


def evaluate_thd(figures, ledger, tag, where):
    points = [point for group in THD_POINTS.values() for point in group]
    names = [f"{point}_{kind}" for point in points for kind in ("thd_pct", "thd1_input", "thd1_edge")]
    require(figures, names, where)
    summary = {}
    for mode, group in THD_POINTS.items():
        readings = [(point, figures[f"{point}_thd_pct"]) for point in group]
        inputs = [(point, figures[f"{point}_thd1_input"]) for point in group]
        for point in group:
            ledger.figure(f"{tag}.thd.{point}_pct", figures[f"{point}_thd_pct"])
            ledger.figure(f"{tag}.thd1.{point}_input", figures[f"{point}_thd1_input"])
        point, worst = worst_high(readings)
        limiting, smallest = worst_low(inputs)
        edge = figures[f"{limiting}_thd1_edge"]
        ledger.figure(f"{tag}.{mode}.thd_pct", worst)
        ledger.figure(f"{tag}.{mode}.thd1_input", smallest)
        ledger.figure(f"{tag}.{mode}.thd1_edge", edge)
        summary[mode] = {"thd": worst, "at": point, "input": smallest, "edge": edge, "limit_at": limiting}
    return summary


def evaluate_offset(figures, ib, vlin, ledger, tag, where):
    require(figures, ["offset_na", "offset_v1_mv", "offset_v2_mv", "offset_v3_mv", "offset_vs_mv",
                      "offset_servo_balance"], where)
    current = figures["offset_na"] * 1e-9
    expected = 1e3 * vlin * math.atanh(current / ib)
    readings = {node: figures[f"offset_{node}_mv"] for node in ("v1", "v2", "v3", "vs")}
    for node, value in readings.items():
        ledger.figure(f"{tag}.offset_{node}_mv", value)
    ledger.figure(f"{tag}.offset_hand_mv", expected)
    mismatch = 100 * max(abs(abs(readings[node]) / expected - 1) for node in ("v1", "v2"))
    held = abs(readings["v3"])
    passed = mismatch <= OFFSET_PCT and held <= SERVO_V3_MV
    ledger.check(f"{tag}.r11", passed,
                 f"V3 at {held:.3g} mV vs at most {SERVO_V3_MV:g} mV, V1 and V2 within {mismatch:.3g} % of "
                 f"{expected:.4g} mV vs at most {OFFSET_PCT:g} %")
    return {"readings": readings, "expected": expected, "passed": passed}


def evaluate_range(figures, ledger, tag, where):
    require(figures, [f"{mode}_dc_range{kind}" for mode in MODES for kind in ("", "_edge")], where)
    summary = {}
    for mode in MODES:
        ledger.figure(f"{tag}.{mode}.dc_range", figures[f"{mode}_dc_range"])
        ledger.figure(f"{tag}.{mode}.dc_range_edge", figures[f"{mode}_dc_range_edge"])
        summary[mode] = {"range": figures[f"{mode}_dc_range"], "edge": figures[f"{mode}_dc_range_edge"]}
    return summary


# Review findings over every condition

def review(results, vlin_mv, ledger):
    def step_worst(modes):
        rows = [(f"{tag}.{mode}", result["step"][mode]) for tag, result in results.items() for mode in modes]
        failed = [name for name, row in rows if not row["passed"]]
        name, row = max(rows, key=lambda item: item[1]["worst"])
        return failed, name, row["worst"]

    failed, name, worst = step_worst(("lp", "bp", "br", "ap"))
    ledger.check("r3", not failed, f"DC step in lp, bp, br and ap, worst {worst:.4g} mV at {name} vs at most "
                 f"{vlin_mv:.4g} mV, {len(failed)} of the steps missed" + (f": {', '.join(failed)}" if failed else ""))

    demo = results.get(label(*DEMO))
    if demo is None:
        raise StudyError("the demo point 5 kHz, Q = 2 did not run")
    ledger.figure("r5.q_formula", (IREF / IQ) * 1.0)
    ledger.figure("r5.q", demo["modes"]["q"])
    error = 100 * abs(demo["modes"]["q"] / DEMO[1] - 1)
    ledger.at_most("r5", error, DEMO_Q_PCT, " % from Q = 2")

    rows = [(f"{tag}.{mode}", result["thd"][mode]["thd"]) for tag, result in results.items()
            for mode in MODES]
    name, worst = worst_high(rows)
    ledger.figure("r7.thd_worst_pct", worst)
    ledger.check("r7", worst <= THD_PCT, f"worst THD at 0.2 ibias {worst:.4g} % at {name} vs at most "
                 f"{THD_PCT:g} %, ap taken at 0.1, 1 and 10 f0")

    failed, name, worst = step_worst(tuple(MODES))
    ledger.check("r8", not failed, f"DC step in all five modes, worst {worst:.4g} mV at {name}, "
                 f"{len(failed)} of the steps missed" + (f": {', '.join(failed)}" if failed else ""))

    failed = [tag for tag, result in results.items() if not result["offset"]["passed"]]
    largest = max(max(abs(result["offset"]["readings"][node]) for node in ("v1", "v2"))
                  for result in results.values())
    ledger.figure("r11.offset_worst_mv", largest)
    ledger.check("r11", not failed, f"1 nA on every node, worst node at {largest:.4g} mV (the 10 mV window "
                 f"waits for transistors), {len(failed)} conditions missed")


# Command

def frequency_list(text):
    values = []
    for word in text.split(","):
        try:
            values.append(to_number(word.strip()))
        except StudyError:
            raise argparse.ArgumentTypeError(f"cannot read the frequency {word!r}") from None
    return values


def number_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"cannot read {text!r}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(description="Behavioural study of the biquad in ngspice.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="run folder")
    parser.add_argument("--f0", type=frequency_list, default=list(F0_GRID), help="f0 list, e.g. 1k,5k,10k")
    parser.add_argument("--q", type=number_list, default=list(Q_GRID), help="Q list, e.g. 1,2,4,8")
    for key in SERVO_KEYS:
        parser.add_argument(f"--{key}", type=float, help=f"servo {key} instead of the model's")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    started = time.monotonic()
    try:
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the PATH")
        model = read_model()
        servo = {key: model[key] if getattr(options, key) is None else getattr(options, key) for key in SERVO_KEYS}
        model.update(servo)
        vlin = linear_range(model)
        vlin_mv = 1e3 * vlin
        folder = options.out.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        conditions = [(f0, q) for f0 in options.f0 for q in options.q]
        if DEMO not in conditions:
            conditions.append(DEMO)

        lines = []

        def out(line):
            lines.append(line)
            print(line, flush=True)

        ledger = Ledger(out)
        for key in SERVO_KEYS:
            ledger.figure(f"servo.{key}", servo[key])
        ledger.figure("linear_range_mv", vlin_mv)

        # servo corners at 5 kHz
        for q in options.q:
            slow = servo_poles(model, 5e3, q)
            tag = f"servo.f5k_q{q:g}"
            for index, pole in enumerate(slow, 1):
                ledger.figure(f"{tag}.corner{index}_hz", -pole.real / (2 * math.pi))
            real = all(abs(pole.imag) <= 1e-6 * abs(pole) for pole in slow)
            ledger.check(f"{tag}.real_corners", real,
                         "imaginary parts " + ", ".join(f"{pole.imag / (2 * math.pi):.3g} Hz" for pole in slow)
                         + " vs zero")

        results = {}
        timings = {bench: 0.0 for bench in BENCHES}
        for f0, q in conditions:
            tag = label(f0, q)
            ib = 2 * math.pi * f0 * model["c"] * vlin
            figures = {}
            for bench in BENCHES:
                wrapper = write_wrapper(folder, bench, f0, q, servo)
                progress(f"running {wrapper.name}")
                figures[bench], elapsed = run_deck(wrapper)
                progress(f"  {elapsed:.1f} s")
                timings[bench] += elapsed
                check_condition(figures[bench], f0, q, wrapper.name)
            results[tag] = {
                "modes": evaluate_modes(figures["modes"], model, f0, q, servo, ledger, tag, "modes " + tag),
                "poles": evaluate_poles(model, f0, q, ledger, tag),
                "step": evaluate_step(figures["step"], vlin_mv, ledger, tag, "step " + tag),
                "startup": evaluate_startup(figures["startup"], 1e3 * model["vcm"], ledger, tag,
                                            "startup " + tag),
                "thd": evaluate_thd(figures["thd"], ledger, tag, "thd " + tag),
                "offset": evaluate_offset(figures["offset"], ib, vlin, ledger, tag, "offset " + tag),
                "range": evaluate_range(figures["range"], ledger, tag, "range " + tag),
            }

        review(results, vlin_mv, ledger)

        for bench, seconds in timings.items():
            ledger.figure(f"time.{bench}_s", seconds)
        total = time.monotonic() - started
        ledger.figure("time.study_s", total)
        out(f"checks: {ledger.count}, misses: {len(ledger.misses)}")
        for name in ledger.misses:
            out(f"miss: {name}")
        (folder / "study.txt").write_text("\n".join(lines) + "\n")
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
