#!/usr/bin/env python3
# Sizing figures against second simulations

import math
import re
import statistics
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import sizing  # noqa: E402
from bhiquad.errors import BadInput  # noqa: E402
from bhiquad.pdk.sky130 import model_header  # noqa: E402

GENERATOR = "benches/sizing_compare.py"
DEMO = {"f0": "5k", "c": "5p", "qbias": "20n"}
CORNER = "tt"
TEMP = 27.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Sweep steps and points each side of the operating point, V
PAIR_STEP = 1e-3
PAIR_POINTS = 10
GATE_STEP = 1e-3
GATE_POINTS = 5

# Mismatch samples, and the seed run twice
SAMPLES = 40
REPEAT_SEED = 1

# Servo point of the plan, and the loss put on one node for each further AC run
SERVO_INTEGRAL = 1 / 100
SERVO_PROPORTIONAL = 1 / 50
SERVO_CAPACITOR = 5e-12
LOSS_SHARE = 0.05
LOSS_NODES = {"node3_loss": 2, "node1_loss": 0}

# AC grid from f0/20 to 20 f0
AC_POINTS_PER_DECADE = 20000
AC_SPAN = 20.0

# Agreement limits as a share of the sizing's figure, pelgrom's as a factor either way
TOLERANCES = {"gm": 0.05, "n": 0.02, "pelgrom": 0.35, "f0": 0.005, "q": 0.005, "rebuild": 1e-6}
LOG_SPREAD = {"pelgrom"}

# Limits on the benches themselves: drains at balance, current at the operating point
BALANCE_LIMIT = 1e-3
OPERATING_LIMIT = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class CompareError(Exception):
    """A comparison could not be made: a failed run, a missing tool or an unreadable output."""


@dataclass
class Comparison:
    name: str
    figures: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)    # (label, predicted, simulated, tolerance key)

    @property
    def failures(self):
        return [label for label, predicted, simulated, key in self.checks
                if not agreement(predicted, simulated, key)[1]]

    @property
    def passed(self):
        return bool(self.checks) and not self.failures

    def lines(self):
        out = [f"{self.name}_{key} = {value:.6g}" for key, value in self.figures.items()]
        for label, predicted, simulated, key in self.checks:
            ratio, _ = agreement(predicted, simulated, key)
            out.append(f"{label}_ratio = {ratio:.6g}")
            out.append(f"{label}_tolerance_pct = {100 * TOLERANCES[key]:g}")
        out.append(f"compare {self.name}: {'pass' if self.passed else 'FAIL'}")
        return out


def progress(message):
    print(message, file=sys.stderr, flush=True)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def agreement(predicted, simulated, key):
    """simulated/predicted, and whether it lies inside the tolerance of key.

    Every compared figure is positive by definition, so a figure that is not a positive finite
    number fails, and a negative one (a swapped sense) fails too.
    """
    tolerance = TOLERANCES[key]
    try:
        predicted, simulated = float(predicted), float(simulated)
    except (TypeError, ValueError):
        return math.nan, False
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or predicted <= 0 or simulated <= 0:
        return math.nan, False
    ratio = simulated / predicted
    if key in LOG_SPREAD:
        return ratio, abs(math.log(ratio)) <= math.log(1 + tolerance)
    return ratio, abs(ratio - 1) <= tolerance


# Read ngspice output

def to_number(name, word):
    if not re.fullmatch(NUMBER, word.strip()):
        raise CompareError(f"{name}: cannot read {word!r}")
    value = float(word)
    if not math.isfinite(value):
        raise CompareError(f"{name}: not finite ({word})")
    return value


def read_figures(text, names):
    """Each named 'name = value' line exactly once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise CompareError(f"{name}: expected one value, found {len(words)}")
        figures[name] = to_number(name, words[0])
    return figures


def read_table(text, columns, source="table"):
    """A wrdata table with a header of the column names; every row complete and finite."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise CompareError(f"{source}: empty")
    if lines[0].split() != columns:
        raise CompareError(f"{source}: header {lines[0].split()} is not {columns}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(columns):
            raise CompareError(f"{source}: garbled row {line!r}")
        rows.append([to_number(source, word) for word in words])
    if len(rows) < 3:
        raise CompareError(f"{source}: {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


def middle_index(sweep, points, source):
    """Index of the zero of a symmetric sweep of 2 points + 1 values."""
    if len(sweep) != 2 * points + 1:
        raise CompareError(f"{source}: expected {2 * points + 1} points, found {len(sweep)}")
    index = points
    step = sweep[index + 1] - sweep[index]
    if abs(sweep[index]) > 1e-6 * abs(step) or step <= 0 or abs(sweep[index] - sweep[index - 1] - step) > 1e-6 * step:
        raise CompareError(f"{source}: the sweep is not centred on 0 with a fixed step")
    return index


def central_slope(xs, ys, index):
    return (ys[index + 1] - ys[index - 1]) / (xs[index + 1] - xs[index - 1])


# Run ngspice

def run_ngspice(deck, folder, name, timeout=120):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, check=False)
    except FileNotFoundError as error:
        raise CompareError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise CompareError(f"ngspice {name} did not finish within {timeout} s") from error
    if done.returncode != 0:
        raise CompareError(f"ngspice {name} exited with {done.returncode}: {done.stderr.strip()[-300:]}")

    # Read the messages too, because ngspice exits with 0 after an error in its control block.
    text = done.stdout + done.stderr
    found = re.search(r"(?im)^\s*error\b.*$|^.*\bfailed!?\s*$|^.*singular matrix.*$", text)
    if found:
        raise CompareError(f"ngspice {name} reported: {found.group(0).strip()}")
    return done.stdout


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end", ""]


# Sweep the pair and one input device

def pair_deck(result, header):
    """The input pair on an ideal tail, and one input device with its source held.

    A replica of the sizing's operating point (the input device at ibias, drain PAIR_VDS above
    its source) sets the source level; both benches take it through voltage-controlled sources,
    so the replica does not move while they sweep.
    """
    device = result.sizes.pair
    tail = result.point["tail_i"]
    vds = sizing.PAIR_VDS
    lines = [
        f"* Input pair and input device at the sizing's point, written by {GENERATOR}",
        header.strip(),
        f".option temp={TEMP:g}",
        f"Vcm cm 0 {sizing.VCM}",

        "* replica of the operating point",
        f"Iop sop 0 {result.ibias:.9e}",
        sizing.instance("op", "dop", "cm", "sop", "0", device),
        "Eop xop 0 sop 0 1",
        f"Vop dop xop {vds}",

        "* pair on an ideal tail, drains held PAIR_VDS above the replica's source",
        "Vdiff diff 0 0",
        "Ea ga cm diff 0 0.5",
        "Eb gb cm diff 0 -0.5",
        f"Itail s 0 {tail:.9e}",
        sizing.instance("a", "da", "ga", "s", "0", device),
        sizing.instance("b", "db", "gb", "s", "0", device),
        "Ehold hold 0 sop 0 1",
        f"Vda da hold {vds}",
        f"Vdb db hold {vds}",

        "* one input device, source held at the replica's source",
        "Esn sn 0 sop 0 1",
        "Vgn gn cm 0",
        sizing.instance("n", "dn", "gn", "sn", "0", device),
        f"Vdn dn hold {vds}",
    ]
    pair_span = PAIR_STEP * PAIR_POINTS
    gate_span = GATE_STEP * GATE_POINTS
    lines += control([
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let source_v = v(s)",
        "let replica_v = v(sop)",
        'echo "source_v = $&source_v"',
        'echo "replica_v = $&replica_v"',
        f"dc Vdiff {-pair_span:.6g} {pair_span:.6g} {PAIR_STEP:.6g}",
        "let ia = -i(Vda)",
        "let ib = -i(Vdb)",
        "wrdata pair.txt ia ib",
        f"dc Vgn {-gate_span:.6g} {gate_span:.6g} {GATE_STEP:.6g}",
        "let idn = -i(Vdn)",
        "wrdata gate.txt idn",
    ])
    return "\n".join(lines)


def pair_slope(table, tail):
    """Slope of drain A at balance, with the bench's own balance and tail checked."""
    sweep, ia, ib = table
    index = middle_index(sweep, PAIR_POINTS, "pair sweep")
    total = ia[index] + ib[index]
    if abs(total / tail - 1) > OPERATING_LIMIT:
        raise CompareError(f"pair sweep: the drains carry {total:.4g} A of a {tail:.4g} A tail")
    if abs(ia[index] - ib[index]) > BALANCE_LIMIT * total:
        raise CompareError(f"pair sweep: the drains differ at balance ({ia[index]:.4g} A, {ib[index]:.4g} A)")
    return central_slope(sweep, ia, index)


def slope_factor(table, current, ut):
    """n = 1/(Ut dln Id/dVgs) at the middle of the gate sweep, which must carry current."""
    sweep, ids = table
    index = middle_index(sweep, GATE_POINTS, "gate sweep")
    if min(ids) <= 0:
        raise CompareError("gate sweep: a drain current is not positive")
    if abs(ids[index] / current - 1) > OPERATING_LIMIT:
        raise CompareError(f"gate sweep: {ids[index]:.4g} A at the operating point, not {current:.4g} A")
    slope = central_slope(sweep, [math.log(value) for value in ids], index)
    if slope <= 0:
        return -math.inf
    return 1 / (ut * slope)


def compare_pair(result, folder, ut):
    progress("sweeping the input pair and one input device (tt, 27 C)")
    levels = read_figures(run_ngspice(pair_deck(result, model_header(CORNER)), folder, "pair"),
                          ["source_v", "replica_v"])
    pair = read_table(read_output(folder, "pair.txt"), ["v-sweep", "ia", "ib"], "pair sweep")
    gate = read_table(read_output(folder, "gate.txt"), ["v-sweep", "idn"], "gate sweep")

    copy = result.copy_gain["tail"]
    predicted_g = copy * 2 * result.ibias / (4 * result.n1 * ut)
    simulated_g = pair_slope(pair, result.point["tail_i"])
    gm = Comparison("gm", {
        "tail_na": 1e9 * result.point["tail_i"],
        "predicted_ns": 1e9 * predicted_g,
        "simulated_ns": 1e9 * simulated_g,
    }, [("gm", predicted_g, simulated_g, "gm")])

    simulated_n = slope_factor(gate, result.ibias, ut)
    n = Comparison("n", {"predicted": result.n1, "simulated": simulated_n},
                   [("n", result.n1, simulated_n, "n")])
    gm.figures["source_v"] = levels["source_v"]
    gm.figures["replica_source_v"] = levels["replica_v"]
    return gm, n, levels["source_v"]


def read_output(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise CompareError(f"ngspice wrote no {name}")
    return path.read_text()


# Sample the mirror's mismatch

def mirror_deck(result, header, seed, drain_v):
    """Shared diode at ibias and one tail copy, its drain at the pair's source level."""
    sizes = result.sizes
    return "\n".join([
        f"* Tail copy mismatch, sample {seed}, written by {GENERATOR}",
        header.strip(),
        f".option temp={TEMP:g} seed={seed}",
        f"Id 0 gd {result.ibias:.9e}",
        sizing.instance("d", "gd", "gd", "0", "0", sizes.diode),
        f"Vt td 0 {drain_v:.9g}",
        sizing.instance("t", "td", "gd", "0", "0", sizes.tail),
        *control([
            "op",
            f"let copy_ppm = 1e6 * (-i(Vt) / {result.ibias:.9e} / {nominal_ratio(sizes):.9g} - 1)",
            'echo "copy_ppm = $&copy_ppm"',
        ]),
    ])


def nominal_ratio(sizes):
    return (sizes.tail.w / sizes.tail.length) / (sizes.diode.w / sizes.diode.length)


def mirror_sample(result, header, seed, drain_v, folder):
    text = run_ngspice(mirror_deck(result, header, seed, drain_v), folder, f"mirror{seed}")
    return read_figures(text, ["copy_ppm"])["copy_ppm"]


def relative_sigma(deviations_ppm, repeat_ppm, first_ppm):
    """Relative sigma of the copy ratio; the seed must repeat and the samples must differ."""
    if len(deviations_ppm) != SAMPLES:
        raise CompareError(f"mismatch run: expected {SAMPLES} samples, found {len(deviations_ppm)}")
    if repeat_ppm != first_ppm:
        raise CompareError(f"mismatch run: seed {REPEAT_SEED} gave {first_ppm} and then {repeat_ppm} ppm")
    if len(set(deviations_ppm)) != len(deviations_ppm):
        raise CompareError("mismatch run: two samples are equal, so the seeds did not take")
    ratios = [1 + value / 1e6 for value in deviations_ppm]
    return statistics.stdev(ratios) / statistics.fmean(ratios)


def pelgrom_sigma(result, ut):
    sizes = result.sizes
    sigma_vt = math.hypot(sizing.sigma_vt(sizes.diode), sizing.sigma_vt(sizes.tail))
    return sigma_vt / (result.n1 * ut)


def compare_mirror(result, folder, ut, drain_v):
    header = model_header(f"{CORNER}_mm")
    progress(f"running {SAMPLES} mismatch samples of the tail copy ({CORNER}_mm)")
    deviations = []
    for seed in range(1, SAMPLES + 1):
        deviations.append(mirror_sample(result, header, seed, drain_v, folder))
        if seed % 10 == 0:
            progress(f"  {seed} of {SAMPLES}")
    repeat = mirror_sample(result, header, REPEAT_SEED, drain_v, folder)
    simulated = relative_sigma(deviations, repeat, deviations[REPEAT_SEED - 1])
    predicted = pelgrom_sigma(result, ut)
    return Comparison("pelgrom", {
        "drain_v": drain_v,
        "samples": SAMPLES,
        "mean_copy_ppm": statistics.fmean(deviations),
        "predicted_pct": 100 * predicted,
        "simulated_pct": 100 * simulated,
        "standard_error_pct": 100 / math.sqrt(2 * (SAMPLES - 1)),
    }, [("pelgrom", predicted, simulated, "pelgrom")])


# Simulate the linear biquad

def linear_model(result, ut, servo):
    """The inputs of the sizing's state matrix, rebuilt from its operating point, with a given servo."""
    point = result.point
    copy = result.copy_gain["tail"]
    g1 = copy * 2 * result.ibias / (4 * result.n1 * ut)
    g3 = copy * result.tail3 / (4 * result.n3 * ut)
    gates = (point["pmain_cgg"], 2 * point["pmain_cgg"], 2 * point["pq_cgg"])

    def lag(key):
        return (point[f"p{key}_cdd"] + point[f"c{key}_cgg"]) / point[f"c{key}_gm"]

    return {
        "g": (g1, g1, g3),
        "c": tuple(result.c + gate for gate in gates),
        "conductance": tuple(result.conductance[node] for node in ("node1", "node2", "node3")),
        "lags": (lag("main"), lag("main"), lag("q")),
        "servo": servo,
    }


def model_pair(model, f0):
    """f0 and Q of the sizing's own state matrix for these inputs."""
    matrix = sizing.state_matrix(*model["g"], list(model["c"]), model["conductance"], model["lags"],
                                 model["servo"])
    found, quality, _ = sizing.dominant_pair(matrix, 2 * math.pi * f0)
    return found, quality


def biquad_deck(model, f0):
    """The plan's three integrators as VCCS and capacitors, BP mode (input into node 3).

    Each transconductor reads its node through its lag (x_k, a 1 S and tau_k F pole), the servo
    reads node 3 directly, and out is held at 0 through Vout, whose current is the output.
    """
    (g1, g2, g3), (c1, c2, c3) = model["g"], model["c"]
    integral, proportional, capacitor = model["servo"]
    lines = [
        f"* BP response of the sizing's linear biquad, written by {GENERATOR}",
        "Iin 0 n3 dc 0 ac 1",
        f"C1 n1 0 {c1:.9e}",
        f"C2 n2 0 {c2:.9e}",
        f"C3 n3 0 {c3:.9e}",
    ]
    for k, (conductance, lag) in enumerate(zip(model["conductance"], model["lags"]), start=1):
        lines += [f"Gl{k} n{k} 0 n{k} 0 {conductance:.9e}",
                  f"Gx{k} 0 x{k} n{k} 0 1", f"Rx{k} x{k} 0 1", f"Cx{k} x{k} 0 {lag:.9e}"]
    lines += [
        "* OTA1 into node 2",
        f"G1 0 n2 x1 0 {g1:.9e}",
        "* OTA2 out of node 1, into node 3 and out",
        f"G2a n1 0 x2 0 {g2:.9e}",
        f"G2b 0 n3 x2 0 {g2:.9e}",
        f"G2c 0 out x2 0 {g2:.9e}",
        "* OTA3 into node 1, out of node 3 and out",
        f"G3a 0 n1 x3 0 {g3:.9e}",
        f"G3b n3 0 x3 0 {g3:.9e}",
        f"G3c out 0 x3 0 {g3:.9e}",
        "* servo into node 3",
        f"Gsi 0 ns n3 0 {integral:.9e}",
        f"Cs ns 0 {capacitor:.9e}",
        f"Gso n3 0 ns 0 {integral:.9e}",
        f"Gsp n3 0 n3 0 {proportional:.9e}",
        "Vout out 0 0",
    ]
    lines += control([
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {AC_POINTS_PER_DECADE} {f0 / AC_SPAN:.6g} {f0 * AC_SPAN:.6g}",
        "let bp = mag(i(Vout))",
        "wrdata bp.txt bp",
    ])
    return "\n".join(lines)


def bandpass(table):
    """Peak frequency and f/(-3 dB bandwidth) of a magnitude response."""
    frequency, magnitude = table
    if min(frequency) <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise CompareError("BP response: the frequencies do not rise")
    peak = max(range(len(magnitude)), key=magnitude.__getitem__)
    if peak in (0, len(magnitude) - 1) or magnitude[peak] <= 0:
        raise CompareError("BP response: no peak inside the sweep")
    level = magnitude[peak] / math.sqrt(2)

    def crossing(indices):
        previous = peak
        for index in indices:
            if magnitude[index] < level:
                share = (magnitude[previous] - level) / (magnitude[previous] - magnitude[index])
                return frequency[previous] + share * (frequency[index] - frequency[previous])
            previous = index
        raise CompareError("BP response: a -3 dB point lies outside the sweep")

    low = crossing(range(peak - 1, -1, -1))
    high = crossing(range(peak + 1, len(magnitude)))
    return frequency[peak], frequency[peak] / (high - low)


def with_loss(model, node, conductance):
    changed = list(model["conductance"])
    changed[node] = conductance
    return dict(model, conductance=tuple(changed))


def compare_biquad(result, folder, ut):
    # Rebuild the sizing's inputs with its own servo; they must give its own f0 and Q
    own = result.servo
    model = linear_model(result, ut, (own["integral_s"], own["proportional_s"], own["capacitor_f"]))
    rebuilt = model_pair(model, result.f0)
    checks = [("q_rebuilt_f0", result.f0_losses, rebuilt[0], "rebuild"),
              ("q_rebuilt_q", result.q, rebuilt[1], "rebuild")]

    # Simulate with the plan's servo point, against the sizing's model at the same node conductances
    plan = linear_model(result, ut, (SERVO_INTEGRAL * result.g, SERVO_PROPORTIONAL * result.g, SERVO_CAPACITOR))
    runs = {"sizing": (plan, (result.f0_losses, result.q))}
    for label, node in LOSS_NODES.items():
        loss = LOSS_SHARE * result.g
        runs[label] = (with_loss(plan, node, loss), model_pair(with_loss(model, node, loss), result.f0))
    figures = {"g1_ns": 1e9 * model["g"][0], "g3_ns": 1e9 * model["g"][2],
               "node3_share": model["conductance"][2] / result.g,
               "servo_integral_ns": 1e9 * own["integral_s"], "servo_proportional_ns": 1e9 * own["proportional_s"]}
    for label, (inputs, (predicted_f0, predicted_q)) in runs.items():
        progress(f"running the AC deck of the linear biquad ({label.replace('_', ' ')})")
        run_ngspice(biquad_deck(inputs, result.f0), folder, f"biquad_{label}")
        simulated_f0, simulated_q = bandpass(read_table(read_output(folder, "bp.txt"), ["frequency", "bp"],
                                                        f"BP response ({label})"))
        (Path(folder) / "bp.txt").unlink()
        figures.update({f"{label}_predicted_f0_hz": predicted_f0, f"{label}_simulated_f0_hz": simulated_f0,
                        f"{label}_predicted_q": predicted_q, f"{label}_simulated_q": simulated_q})
        checks += [(f"q_{label}_f0", predicted_f0, simulated_f0, "f0"),
                   (f"q_{label}_q", predicted_q, simulated_q, "q")]
    figures["loss_share"] = LOSS_SHARE
    for label in LOSS_NODES:
        figures[f"{label}_f0_shift_pct"] = 100 * (runs[label][1][0] / result.f0_losses - 1)
        figures[f"{label}_q_shift_pct"] = 100 * (runs[label][1][1] / result.q - 1)
    return Comparison("q", figures, checks)


# Run every comparison

def compare_all():
    ut = thermal_voltage(TEMP)
    progress(f"sizing the demo point (f0 {DEMO['f0']}, C {DEMO['c']}, Q bias {DEMO['qbias']}, {CORNER}, {TEMP:g} C)")
    # Take the figures even from a refused sizing, because only they are compared here
    try:
        result = sizing.size(**DEMO, corner=CORNER, temp=TEMP, refuse=False)
    except (sizing.SizingError, BadInput) as error:
        raise CompareError(f"the sizing failed: {error}") from error
    for check in result.failed:
        progress(f"  the sizing fails its own check {check.line()}")
    with tempfile.TemporaryDirectory(prefix="sizing_compare_") as folder:
        gm, n, source_v = compare_pair(result, folder, ut)
        mirror = compare_mirror(result, folder, ut, source_v)
        biquad = compare_biquad(result, folder, ut)
    return [gm, n, mirror, biquad]


def main():
    start = time.monotonic()
    try:
        comparisons = compare_all()
    except (CompareError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for comparison in comparisons:
        print("\n".join(comparison.lines()))
        for label in comparison.failures:
            print(f"fail: {label} is outside its tolerance", file=sys.stderr)
    print(f"run_time_s = {time.monotonic() - start:.1f}")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
