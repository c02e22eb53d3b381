#!/usr/bin/env python3
# Behavioural biquad study

import argparse
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
SERVO_KEYS = ("kp", "ki", "ko", "cs", "slim")

# Cases beside the plain run: the servo's leaks drawn out of their nodes instead of pushed in,
# and the tails' common-mode leak into every output of OTA2 and OTA3 (review finding P1), at the
# assembled biquad's value and with the fix
REVERSED = "reversed"
REVERSED_BENCHES = ("step", "startup", "offset", "range")
TAIL_LEAK = {"tail2": 2.1 / 157.1, "tail3": 1.05 / 157.1}
TAIL_FIX_RATIO = 30

# modes whose DC range the servo alone sets, OTA2 carrying LP's input as well
SERVO_MODES = ("bp", "br", "ap")

F0_GRID = (1e3, 5e3, 10e3)
Q_GRID = (1.0, 2.0, 4.0, 8.0)
DEMO = (5e3, 2.0)
LOWEST_F0 = 1e3
JOBS = 2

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
LEAK_V3_MV = 5.0
LEAK_HAND_PCT = 5.0
PASS_LOW = 1e-3
PASS_HIGH = 0.1
PASS_PER_DECADE = 20
SERVO_NEED = 0.76
HAND_TOLERANCE = 0.05

# off-current floor: a device at ten times its off-current at fs, 85 C
FLOOR_MULTIPLE = 10
FLOOR_TEMP_C = 85.0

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
    needed = ("n", "tempc", "c", "vcm", "vdd", "gleak", "ileak", "tail2", "tail3") + SERVO_KEYS
    missing = [name for name in needed if name not in values]
    if missing:
        raise StudyError(f"{path.name}: no plain .param for {', '.join(missing)}")
    return values


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def linear_range(model):
    return 2 * model["n"] * thermal_voltage(model["tempc"])


def clamp_edge(model):
    """The servo capacitor's clamp in V from VCM: as given, or where go alone drives the output
    stage to its limit (go Vs = Ilim)."""
    if "vclamp" in model:
        return model["vclamp"]
    return model["slim"] * model["ko"] * linear_range(model)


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


def slopes(model, f0, op=None):
    """Each tanh's slope at an operating point (node voltages in mV from VCM), 1 at VCM."""
    if op is None:
        return {"ota1": 1.0, "ota2": 1.0, "ota3": 1.0, "servo": 1.0}
    vlin = linear_range(model)
    g = 2 * math.pi * f0 * model["c"]
    drive = (op["n3"] / model["kp"] + op["ns"] / model["ko"]) * 1e-3 * g / (model["slim"] * g * vlin)

    def sech2(x):
        return 1 / math.cosh(x) ** 2

    return {"ota1": sech2(1e-3 * op["n1"] / vlin), "ota2": sech2(1e-3 * op["n2"] / vlin),
            "ota3": sech2(1e-3 * op["n3"] / vlin), "servo": sech2(drive)}


def state_matrix(model, f0, q, op=None):
    c, cs, leak = model["c"], model["cs"], model["gleak"]
    g = 2 * math.pi * f0 * c
    gb, gp, gi, go = g / q, g / model["kp"], g / model["ki"], g / model["ko"]
    gc2, gc3 = model["tail2"] * g, model["tail3"] * g
    slope = slopes(model, f0, op)
    g1, g2, g3 = g * slope["ota1"], g * slope["ota2"], gb * slope["ota3"]
    gp, go = gp * slope["servo"], go * slope["servo"]
    return [
        [-leak / c, -(g2 + gc2) / c, (g3 - gc3) / c, 0.0],
        [g1 / c, -leak / c, 0.0, 0.0],
        [0.0, (g2 - gc2) / c, -(g3 + gp + gc3 + leak) / c, -go / c],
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


def model_response(model, mode, frequency, f0, q, op=None):
    (in1, in2, in3), _ = MODES[mode]
    matrix = state_matrix(model, f0, q, op)
    s = 2j * math.pi * frequency
    system = [[(s if i == j else 0) - matrix[i][j] for j in range(4)] for i in range(4)]
    drive = [in2 / model["c"], 0, in1 / model["c"], 0]
    v1, v2, v3, vs = solve(system, drive)
    g = 2 * math.pi * f0 * model["c"]
    slope = slopes(model, f0, op)
    return in3 + (slope["ota2"] - model["tail2"]) * g * v2 - (slope["ota3"] / q + model["tail3"]) * g * v3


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
    """The two slowest poles, which belong to the servo."""
    return sorted(poles(model, f0, q), key=abs)[:2]


def servo_hand(model, f0):
    """The servo's corner in Hz and its damping by hand.

    Below f0 node 3 looks like its own capacitor C, so the loop through gi onto Cs and back
    through go closes at w0 / sqrt(ki ko Cs/C), and the proportional path on C damps it.
    """
    ratio = model["ki"] * model["ko"] * model["cs"] / model["c"]
    return f0 / math.sqrt(ratio), math.sqrt(ratio) / (2 * model["kp"])


def hand_agrees(found, hand, tolerance=HAND_TOLERANCE):
    """Whether a figure lies within the tolerance of its hand value; a hand value of 0 never agrees."""
    return hand != 0 and abs(found / hand - 1) <= tolerance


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


def write_wrapper(folder, bench, f0, q, servo, case="", extra=None):
    name = f"{bench}_{label(f0, q)}" + (f"_{case}" if case else "")
    path = folder / f"{name}.sp"
    values = dict(servo, **(extra or {}))
    settings = " ".join(f"{key}={number_text(value)}" for key, value in values.items())
    path.write_text(
        f"* {bench} at f0 = {f0:g} Hz, Q = {q:g}{', ' + case if case else ''}, "
        f"generated by benches/biquad_model/run_study.py\n"
        f".include {HERE / (bench + '.sp')}\n"
        f".param f0={number_text(f0)} q={number_text(q)} {settings}\n"
    )
    return path


def write_floor(folder, header):
    path = folder / "floor.sp"
    path.write_text("* Off-current floor at fs, 85 C, generated by benches/biquad_model/run_study.py\n"
                    f"{header}\n.include {HERE / 'floor.sp'}\n")
    return path


def run_deck(path, timeout=600):
    started = time.monotonic()
    try:
        text = spice.run(path, timeout=timeout)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    elapsed = time.monotonic() - started
    return parse_figures(text, path.name), elapsed


def check_condition(figures, f0, q, where, leak_pa=None):
    require(figures, ["f0_hz", "q"], where)
    if abs(figures["f0_hz"] / f0 - 1) > 1e-5 or abs(figures["q"] / q - 1) > 1e-5:
        raise StudyError(f"{where}: ran at f0 = {figures['f0_hz']:g} Hz, Q = {figures['q']:g} "
                         f"instead of {f0:g} Hz, {q:g}")
    if leak_pa is not None:
        require(figures, ["leak_pa"], where)
        if abs(figures["leak_pa"] - leak_pa) > 1e-6 * abs(leak_pa):
            raise StudyError(f"{where}: ran with a leak of {figures['leak_pa']:g} pA instead of {leak_pa:g} pA")


# Checks

class Ledger:
    def __init__(self, out=print):
        self.out = out
        self.count = 0
        self.misses = []
        self.expected = []

    def figure(self, name, value):
        self.out(f"{name} = {value:.6g}")

    def check(self, name, passed, detail, expect_miss=False):
        # A case kept to show a known fault must miss, so a pass there counts as a miss too.
        self.count += 1
        if expect_miss:
            if passed:
                self.misses.append(name)
                self.out(f"check {name}: MISS (passed where a miss is expected, {detail})")
            else:
                self.expected.append(name)
                self.out(f"check {name}: MISS (expected, {detail})")
            return passed
        if not passed:
            self.misses.append(name)
        self.out(f"check {name}: {'pass' if passed else 'MISS'} ({detail})")
        return passed

    def at_most(self, name, value, bound, unit="", expect_miss=False):
        return self.check(name, value <= bound, f"{value:.4g}{unit} vs at most {bound:g}{unit}", expect_miss)

    def at_least(self, name, value, bound, unit=""):
        return self.check(name, value >= bound, f"{value:.4g}{unit} vs at least {bound:g}{unit}")


# Evaluate each bench

def check_settings(figures, model, where):
    require(figures, ["kp", "ki", "ko", "cs", "servo_limit", "servo_clamp", "tail2", "tail3"], where)
    wanted = dict(model, vclamp=clamp_edge(model))
    for key, printed in (("kp", "kp"), ("ki", "ki"), ("ko", "ko"), ("cs", "cs"), ("slim", "servo_limit"),
                         ("vclamp", "servo_clamp"), ("tail2", "tail2"), ("tail3", "tail3")):
        if abs(figures[printed] - wanted[key]) > 1e-5 * abs(wanted[key]):
            raise StudyError(f"{where}: ran with {key} = {figures[printed]:g}, not {wanted[key]:g}")


def sweep(figures, prefix, where):
    count_name = f"{prefix}_points"
    require(figures, [count_name], where)
    count = int(figures[count_name])
    names = [f"{prefix}_{kind}_{j}" for j in range(count) for kind in ("hz", "db")]
    require(figures, names, where)
    return [(figures[f"{prefix}_hz_{j}"], figures[f"{prefix}_db_{j}"]) for j in range(count)]


def operating_point(figures, mode, where):
    names = {node: f"{mode}_op_{node}_mv" for node in ("n1", "n2", "n3", "ns")}
    require(figures, list(names.values()), where)
    return {node: figures[name] for node, name in names.items()}


def passband(figures, f0, where):
    """LP's worst deviation from the mode table's DC gain from f0/1000 to f0/10."""
    points = sweep(figures, "lp_pass", where)
    decades = math.log10(PASS_HIGH / PASS_LOW)
    if len(points) < PASS_PER_DECADE * decades + 1:
        raise StudyError(f"{where}: {len(points)} passband points, fewer than {PASS_PER_DECADE} a decade")
    low, high = points[0][0] / f0, points[-1][0] / f0
    if abs(low / PASS_LOW - 1) > 0.01 or abs(high / PASS_HIGH - 1) > 0.01:
        raise StudyError(f"{where}: passband swept from {low:g} f0 to {high:g} f0")
    gain = db(MODES["lp"][1])
    return worst_abs([(hz, level - gain) for hz, level in points]), points


def evaluate_modes(figures, model, f0, q, ledger, tag, where):
    names = ["bp_f0_hz", "bp_q"]
    for mode in MODES:
        names += [f"{mode}_in1", f"{mode}_in2", f"{mode}_in3", f"{mode}_dc_gain", f"{mode}_low_points"]
        names += [f"{mode}_db_at_{ratio}" for ratio in CHECK_RATIOS]
    require(figures, names, where)
    check_settings(figures, model, where)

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
        low = sweep(figures, f"{mode}_low", where)
        frequency, excess = worst_high(db_errors(mode, low, f0, q))
        ledger.figure(f"{tag}.{mode}.bump_db", excess)
        ledger.figure(f"{tag}.{mode}.bump_hz", frequency)
        ledger.at_most(f"{tag}.{mode}.bump", excess, DB_BOUND, " dB")
        servo_band = [(hz, level) for hz, level in low if hz <= SERVO_BAND * f0]
        if db_errors(mode, servo_band, f0, q):
            ledger.figure(f"{tag}.{mode}.servo_band_excess_db",
                          worst_high(db_errors(mode, servo_band, f0, q))[1])

        # the state matrix, taken at the deck's operating point, must describe the deck
        op = operating_point(figures, mode, where)
        agreement = [(hz, level - db(model_response(model, mode, hz, f0, q, op))) for hz, level in
                     points + low if abs(formula(mode, hz, f0, q)) >= FORMULA_FLOOR]
        frequency, difference = worst_abs(agreement)
        ledger.figure(f"{tag}.{mode}.model_agreement_db", difference)
        ledger.at_most(f"{tag}.{mode}.model_agreement", abs(difference), AGREEMENT_DB, " dB")
        summary[mode] = {"gain": gain, "response": error, "bump": excess}

    # low-pass passband
    (frequency, deviation), _ = passband(figures, f0, where)
    ledger.figure(f"{tag}.lp.passband_db", deviation)
    ledger.figure(f"{tag}.lp.passband_hz", frequency)
    ledger.at_most(f"{tag}.lp.passband", abs(deviation), DB_BOUND, " dB")
    summary["passband"] = deviation

    # band-pass centre and Q
    centre, quality = figures["bp_f0_hz"], figures["bp_q"]
    ledger.figure(f"{tag}.bp.f0_hz", centre)
    ledger.figure(f"{tag}.bp.q", quality)
    shift = 100 * max(abs(centre / f0 - 1), abs(quality / q - 1))
    ledger.at_most(f"{tag}.f0_q", shift, F0_Q_PCT, " %")
    summary["f0"] = centre
    summary["q"] = quality
    return summary


def evaluate_tail(figures, model, f0, q, ledger, tag, where, expect_miss):
    """Passband with the tails' leak, and the state matrix's agreement with the deck."""
    check_settings(figures, model, where)
    (frequency, deviation), points = passband(figures, f0, where)
    ledger.figure(f"{tag}.lp.passband_db", deviation)
    ledger.figure(f"{tag}.lp.passband_hz", frequency)
    ledger.at_most(f"{tag}.lp.passband", abs(deviation), DB_BOUND, " dB", expect_miss)
    op = operating_point(figures, "lp", where)
    agreement = [(hz, level - db(model_response(model, "lp", hz, f0, q, op))) for hz, level in points]
    _, difference = worst_abs(agreement)
    ledger.figure(f"{tag}.lp.model_agreement_db", difference)
    ledger.at_most(f"{tag}.lp.model_agreement", abs(difference), AGREEMENT_DB, " dB")
    return {"passband": deviation, "at": frequency}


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
    names = ["startup_stop_s", "startup_rest_v3_mv"]
    for rail in ("vdd", "vss"):
        names += [f"startup_{rail}_{kind}" for kind in ("start_v", "worst_mv", "vs_mv", "drift_mv", "return_s")]
    require(figures, names, where)
    ledger.figure(f"{tag}.startup_rest_v3_mv", figures["startup_rest_v3_mv"])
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


def leak_shift(model, f0, leak):
    """V3 in V that holds the integral stage against the leak into the servo capacitor."""
    return -leak / (2 * math.pi * f0 * model["c"] / model["ki"])


def evaluate_offset(figures, model, f0, q, ledger, tag, where):
    names = ["offset_na", "leak_pa", "offset_servo_balance"]
    names += [f"{kind}_{node}_mv" for kind in ("leak", "offset") for node in ("v1", "v2", "v3", "vs")]
    require(figures, names, where)
    vlin = linear_range(model)
    ib = 2 * math.pi * f0 * model["c"] * vlin
    current = figures["offset_na"] * 1e-9
    shift = leak_shift(model, f0, figures["leak_pa"] * 1e-12)

    # leaks alone against the hand value
    held = 1e3 * shift
    leaked = figures["leak_v3_mv"]
    for node in ("v1", "v2", "v3", "vs"):
        ledger.figure(f"{tag}.leak_{node}_mv", figures[f"leak_{node}_mv"])
    ledger.figure(f"{tag}.leak_hand_v3_mv", held)
    if held:
        error = 100 * abs(leaked / held - 1)
    else:
        error = 0.0 if abs(leaked) <= SERVO_V3_MV else math.inf
    leak_passed = abs(leaked) <= LEAK_V3_MV and error <= LEAK_HAND_PCT
    ledger.check(f"{tag}.leak", leak_passed,
                 f"V3 at {leaked:.4g} mV vs at most {LEAK_V3_MV:g} mV, {error:.3g} % from the hand value "
                 f"{held:.4g} mV vs at most {LEAK_HAND_PCT:g} %")

    # offsets on top of the leaks
    expected = {"v1": -1e3 * vlin * math.atanh(current / ib),
                "v2": 1e3 * vlin * math.atanh((current + ib / q * math.tanh(shift / vlin)) / ib)}
    readings = {node: figures[f"offset_{node}_mv"] for node in ("v1", "v2", "v3", "vs")}
    for node, value in readings.items():
        ledger.figure(f"{tag}.offset_{node}_mv", value)
    ledger.figure(f"{tag}.offset_hand_v1_mv", expected["v1"])
    ledger.figure(f"{tag}.offset_hand_v2_mv", expected["v2"])
    mismatch = 100 * max(abs(readings[node] / expected[node] - 1) for node in ("v1", "v2"))
    moved = abs(readings["v3"] - held)
    passed = mismatch <= OFFSET_PCT and moved <= SERVO_V3_MV
    ledger.check(f"{tag}.r11", passed,
                 f"V3 {moved:.3g} mV from the leak's {held:.4g} mV vs at most {SERVO_V3_MV:g} mV, V1 and V2 "
                 f"within {mismatch:.3g} % of {expected['v1']:.4g} and {expected['v2']:.4g} mV vs at most "
                 f"{OFFSET_PCT:g} %")
    return {"readings": readings, "expected": expected, "passed": passed, "leak": leaked,
            "leak_passed": leak_passed}


def evaluate_range(figures, ledger, tag, where):
    require(figures, [f"{mode}_dc_range{kind}" for mode in MODES for kind in ("", "_edge")], where)
    summary = {}
    for mode in MODES:
        ledger.figure(f"{tag}.{mode}.dc_range", figures[f"{mode}_dc_range"])
        ledger.figure(f"{tag}.{mode}.dc_range_edge", figures[f"{mode}_dc_range_edge"])
        summary[mode] = {"range": figures[f"{mode}_dc_range"], "edge": figures[f"{mode}_dc_range_edge"]}

    # servo's share of each range, the input into nodes 1 and 3
    shares = [(mode, summary[mode]["range"] * sum(MODES[mode][0][:2])) for mode in SERVO_MODES]
    mode, carried = worst_low(shares)
    ledger.figure(f"{tag}.servo_range_ibias", carried)
    ledger.check(f"{tag}.servo_range", carried >= SERVO_NEED,
                 f"servo carries {carried:.4g} ibias at the edge of {mode}'s range vs at least {SERVO_NEED:g} ibias")
    return summary


# Review findings over every condition

def review(results, tails, vlin_mv, ledger):
    def having(bench):
        return [(tag, result[bench]) for tag, result in results.items() if bench in result]

    def step_worst(modes):
        rows = [(f"{tag}.{mode}", step[mode]) for tag, step in having("step") for mode in modes]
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

    rows = [(f"{tag}.{mode}", thd[mode]["thd"]) for tag, thd in having("thd") for mode in MODES]
    name, worst = worst_high(rows)
    ledger.figure("r7.thd_worst_pct", worst)
    ledger.check("r7", worst <= THD_PCT, f"worst THD at 0.2 ibias {worst:.4g} % at {name} vs at most "
                 f"{THD_PCT:g} %, ap taken at 0.1, 1 and 10 f0")

    failed, name, worst = step_worst(tuple(MODES))
    ledger.check("r8", not failed, f"DC step in all five modes, worst {worst:.4g} mV at {name}, "
                 f"{len(failed)} of the steps missed" + (f": {', '.join(failed)}" if failed else ""))

    offsets = having("offset")
    failed = [tag for tag, offset in offsets if not offset["passed"]]
    largest = max(max(abs(offset["readings"][node]) for node in ("v1", "v2")) for _, offset in offsets)
    ledger.figure("r11.offset_worst_mv", largest)
    ledger.check("r11", not failed, f"1 nA on every node, worst node at {largest:.4g} mV (the 10 mV window "
                 f"waits for transistors), {len(failed)} conditions missed")

    # the tails' leak must show its dip, and the fix must remove it
    leaky = [(tag, tail["passband"]) for tag, tail in tails.items() if tag.endswith(".tail")]
    fixed = [(tag, tail["passband"]) for tag, tail in tails.items() if tag.endswith(".tailfix")]
    shown = [tag for tag, deviation in leaky if abs(deviation) > DB_BOUND]
    name, worst = worst_abs(fixed)
    failed = [tag for tag, deviation in fixed if abs(deviation) > DB_BOUND]
    ledger.figure("p1.leak_worst_db", worst_abs(leaky)[1])
    ledger.figure("p1.fix_worst_db", worst)
    ledger.check("p1", len(shown) == len(leaky) and not failed,
                 f"the leak dips past {DB_BOUND:g} dB in {len(shown)} of {len(leaky)} conditions, the fix leaves "
                 f"{worst:.4g} dB at {name} vs at most {DB_BOUND:g} dB, {len(failed)} conditions missed")


# Off-current floor and the servo point's own figures

def evaluate_floor(figures, model, ledger, where):
    require(figures, ["floor_temp_c", "floor_vds_v", "floor_nfet_off_a", "floor_pfet_off_a"], where)
    if abs(figures["floor_temp_c"] - FLOOR_TEMP_C) > 1e-9:
        raise StudyError(f"{where}: ran at {figures['floor_temp_c']:g} C instead of {FLOOR_TEMP_C:g} C")
    slope = model["n"] * thermal_voltage(FLOOR_TEMP_C)
    floors = {}
    for kind in ("nfet", "pfet"):
        current = figures[f"floor_{kind}_off_a"]
        if current <= 0:
            raise StudyError(f"{where}: {kind} off-current of {current:g} A")
        floors[kind] = FLOOR_MULTIPLE * current / slope
        ledger.figure(f"floor.{kind}_off_a", current)
        ledger.figure(f"floor.{kind}_gm_s", floors[kind])

    # every servo gain at the lowest f0 against the nfet floor
    g = 2 * math.pi * LOWEST_F0 * model["c"]
    gains = [("gp", g / model["kp"]), ("gi", g / model["ki"]), ("go", g / model["ko"])]
    for name, value in gains:
        ledger.figure(f"floor.{name}_at_{LOWEST_F0 / 1e3:g}k_s", value)
    name, smallest = worst_low(gains)
    ledger.check("servo.floor", smallest >= floors["nfet"],
                 f"smallest gain {name} = {smallest:.4g} S at {LOWEST_F0:g} Hz vs at least {floors['nfet']:.4g} S")
    return floors


def evaluate_point(model, frequencies, q_list, ledger):
    vlin = linear_range(model)

    # output stage's limit against the need, inside tanh(1)
    reach = model["slim"] * math.tanh(1)
    ledger.figure("servo.linear_limit_ibias", reach)
    ledger.at_least("servo.limit", reach, SERVO_NEED, " ibias")

    # leak's shift of V3 and the servo capacitor's slew back from its clamp, each f0
    clamp = clamp_edge(model)
    ledger.figure("servo.clamp_v", clamp)
    for f0 in frequencies:
        g = 2 * math.pi * f0 * model["c"]
        tag = f"servo.f{f0 / 1e3:g}k"
        ledger.figure(f"{tag}.leak_v3_mv", 1e3 * abs(leak_shift(model, f0, model["ileak"])))
        ledger.figure(f"{tag}.slew_s", model["cs"] * clamp / (g / model["ki"] * model["vcm"]))

    # servo corners at 5 kHz, against the hand figures
    corner, damping = servo_hand(model, 5e3)
    ledger.figure("servo.f5k.corner_hand_hz", corner)
    ledger.figure("servo.f5k.damping_hand", damping)
    for q in q_list:
        tag = f"servo.f5k_q{q:g}"
        found = servo_poles(model, 5e3, q)
        for index, pole in enumerate(found, 1):
            ledger.figure(f"{tag}.corner{index}_hz", abs(pole) / (2 * math.pi))
            ledger.figure(f"{tag}.corner{index}_damping", -pole.real / abs(pole))
        slowest = found[0]
        matrix = (abs(slowest) / (2 * math.pi), -slowest.real / abs(slowest))
        ledger.check(f"{tag}.servo_hand", hand_agrees(matrix[0], corner) and hand_agrees(matrix[1], damping),
                     f"corner {matrix[0]:.4g} Hz and damping {matrix[1]:.3g} vs {corner:.4g} Hz and "
                     f"{damping:.3g} by hand, within {100 * HAND_TOLERANCE:g} %")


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


def quantity(text):
    try:
        return to_number(text.strip())
    except StudyError:
        raise argparse.ArgumentTypeError(f"cannot read {text!r}") from None


def job_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"cannot run {text!r} decks at once")
    return count


def arguments(argv):
    parser = argparse.ArgumentParser(description="Behavioural study of the biquad in ngspice.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="run folder")
    parser.add_argument("--f0", type=frequency_list, default=list(F0_GRID), help="f0 list, e.g. 1k,5k,10k")
    parser.add_argument("--q", type=number_list, default=list(Q_GRID), help="Q list, e.g. 1,2,4,8")
    parser.add_argument("--jobs", type=job_count, default=JOBS, help="decks run at once, one thread each")
    parser.add_argument("--tail-ratio", type=quantity, default=TAIL_FIX_RATIO,
                        help="gp over each output's tail leak in the fixed case")
    for key in SERVO_KEYS:
        parser.add_argument(f"--{key}", type=quantity, help=f"servo {key} instead of the model's")
    parser.add_argument("--clamp", type=quantity, help="servo capacitor's clamp in V from VCM instead of Ilim/go")
    parser.add_argument("--leak", type=quantity, help="leak into the servo capacitor and node 3 (A)")
    return parser.parse_args(argv)


def kit_header(corner):
    from bhiquad.pdk import sky130
    try:
        return sky130.model_header(corner, os.environ.get("PDK_ROOT"))
    except ValueError as error:
        raise StudyError(f"kit models: {error}") from None


def tail_cases(servo, ratio):
    """Each tail case's leaks as fractions of g, and whether its passband must miss."""
    fix = 1 / (ratio * servo["kp"])
    return (("tail", TAIL_LEAK, True), ("tailfix", {"tail2": fix, "tail3": fix}, False))


def plan_runs(folder, conditions, model, servo, ratio=TAIL_FIX_RATIO):
    """Every deck of the study as (key, wrapper, f0, q, leak in pA), the plain case first."""
    leak_pa = 1e12 * model["ileak"]
    servo = dict(servo, ileak=model["ileak"])
    if "vclamp" in model:
        servo["vclamp"] = model["vclamp"]
    runs = []
    for f0, q in conditions:
        tag = label(f0, q)
        for bench in BENCHES:
            runs.append(((tag, bench), write_wrapper(folder, bench, f0, q, servo), f0, q,
                         None if bench in ("modes", "thd") else leak_pa))
        for bench in REVERSED_BENCHES:
            path = write_wrapper(folder, bench, f0, q, servo, REVERSED, {"lsign": -1})
            runs.append(((f"{tag}.{REVERSED}", bench), path, f0, q, -leak_pa))
        for case, tails, _ in tail_cases(servo, ratio):
            path = write_wrapper(folder, "modes", f0, q, servo, case, tails)
            runs.append(((f"{tag}.{case}", "modes"), path, f0, q, None))
    return runs


def run_all(runs, jobs):
    def one(run):
        key, path, f0, q, leak_pa = run
        figures, elapsed = run_deck(path)
        check_condition(figures, f0, q, path.name, leak_pa)
        progress(f"{path.name}: {elapsed:.1f} s")
        return key, figures, elapsed

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, runs))
    return {key: (figures, elapsed) for key, figures, elapsed in done}


def main(argv=None):
    options = arguments(argv)
    started = time.monotonic()
    try:
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the PATH")
        model = read_model()
        servo = {key: model[key] if getattr(options, key) is None else getattr(options, key) for key in SERVO_KEYS}
        model.update(servo)
        if options.leak is not None:
            model["ileak"] = options.leak
        if options.clamp is not None:
            if options.clamp <= 0:
                raise StudyError(f"--clamp: {options.clamp:g} V is not above VCM")
            model["vclamp"] = options.clamp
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
        ledger.figure("servo.leak_a", model["ileak"])
        ledger.figure("linear_range_mv", vlin_mv)

        # off-current floor, once
        floor = write_floor(folder, kit_header("fs"))
        progress(f"running {floor.name}")
        figures, elapsed = run_deck(floor)
        evaluate_floor(figures, model, ledger, floor.name)

        evaluate_point(model, sorted({f0 for f0, _ in conditions}), options.q, ledger)

        ledger.figure("tail.fix_ratio", options.tail_ratio)
        runs = plan_runs(folder, conditions, model, servo, options.tail_ratio)
        progress(f"running {len(runs)} decks, {options.jobs} at once")
        done = run_all(runs, options.jobs)
        timings = {bench: 0.0 for bench in BENCHES}
        for (_, bench), (_, elapsed) in done.items():
            timings[bench] += elapsed

        results = {}
        tails = {}
        for f0, q in conditions:
            tag = label(f0, q)
            figures = {bench: done[(tag, bench)][0] for bench in BENCHES}
            results[tag] = {
                "modes": evaluate_modes(figures["modes"], model, f0, q, ledger, tag, "modes " + tag),
                "poles": evaluate_poles(model, f0, q, ledger, tag),
                "step": evaluate_step(figures["step"], vlin_mv, ledger, tag, "step " + tag),
                "startup": evaluate_startup(figures["startup"], 1e3 * model["vcm"], ledger, tag,
                                            "startup " + tag),
                "thd": evaluate_thd(figures["thd"], ledger, tag, "thd " + tag),
                "offset": evaluate_offset(figures["offset"], model, f0, q, ledger, tag, "offset " + tag),
                "range": evaluate_range(figures["range"], ledger, tag, "range " + tag),
            }

            # leaks drawn out of their nodes
            case = f"{tag}.{REVERSED}"
            figures = {bench: done[(case, bench)][0] for bench in REVERSED_BENCHES}
            results[case] = {
                "step": evaluate_step(figures["step"], vlin_mv, ledger, case, "step " + case),
                "startup": evaluate_startup(figures["startup"], 1e3 * model["vcm"], ledger, case,
                                            "startup " + case),
                "offset": evaluate_offset(figures["offset"], model, f0, q, ledger, case, "offset " + case),
                "range": evaluate_range(figures["range"], ledger, case, "range " + case),
            }

            # tails' leak, as assembled and with the fix
            for name, values, expect_miss in tail_cases(servo, options.tail_ratio):
                case = f"{tag}.{name}"
                tail_model = dict(model, **values)
                tails[case] = evaluate_tail(done[(case, "modes")][0], tail_model, f0, q, ledger, case,
                                            "modes " + case, expect_miss)
                evaluate_poles(tail_model, f0, q, ledger, case)

        review(results, tails, vlin_mv, ledger)

        for bench, seconds in timings.items():
            ledger.figure(f"time.{bench}_s", seconds)
        demo = label(*DEMO)
        ledger.figure(f"time.{demo}.startup_s", done[(demo, "startup")][1])
        ledger.figure(f"time.{demo}.step_s", done[(demo, "step")][1])
        total = time.monotonic() - started
        ledger.figure("time.study_s", total)
        out(f"checks: {ledger.count}, misses: {len(ledger.misses)}, expected misses: {len(ledger.expected)}")
        for name in ledger.misses:
            out(f"miss: {name}")
        for name in ledger.expected:
            out(f"expected miss: {name}")
        (folder / "study.txt").write_text("\n".join(lines) + "\n")
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
