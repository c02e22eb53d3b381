#!/usr/bin/env python3
# Sizing figures against second simulations

import cmath
import math
import re
import statistics
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import sizing, spice  # noqa: E402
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

# Output sweep each side of VCM, V, and the AC points from f0/5 to f0
OUTPUT_STEP = 1e-3
OUTPUT_POINTS = 10
PHASE_POINTS = 5

# Node DC samples, and the differential step that finds the reading pair's offset, V
NODE_SAMPLES = 60
OFFSET_STEP = 1e-3

# Solver limits of the output stack, whose slope is about 1e-10 S on 10 nA. The default gmin of
# 1e-12 S across each drain junction at the output would add 2 % to that slope. With four series
# units in each load, a sweep point at these limits took more than the default 50 iterations.
STACK_OPTIONS = "reltol=1e-7 abstol=1e-18 gmin=1e-15 itl2=1000"

# The behavioural study's model, whose servo point the AC deck takes, and the loss put on one node
# for each further AC run
STUDY_MODEL = ROOT / "benches" / "biquad_model" / "biquad.cir"
STUDY_SERVO_LINES = {
    "gains": ".param gp={g/kp} gi={g/ki} go={g/ko} isl={slim*ib}",
    "integral": "Gsi 0 ns n3 cm {gi}",
    "output": "Bso n3 0 I = isl*tanh((gp*(v(n3)-v(cm)) + go*(v(ns)-v(cm)))/isl)",
}
LOSS_SHARE = 0.05
LOSS_NODES = {"node3_loss": 2, "node1_loss": 0}

# AC grid from f0/20 to 20 f0
AC_POINTS_PER_DECADE = 20000
AC_SPAN = 20.0

# Agreement limits as a share of the sizing's figure, pelgrom's and node's as a factor either way
TOLERANCES = {"gm": 0.05, "n": 0.02, "pelgrom": 0.35, "f0": 0.005, "q": 0.005, "rebuild": 1e-6,
              "conductance": 0.2, "lag": 0.25, "node": 0.3}
LOG_SPREAD = {"pelgrom", "node"}

# Limits on the benches themselves: drains at balance, current at the operating point, device
# voltages of the nominal stack and of a mismatch sample (V), the stack's gain and that of a
# mismatch sample, whose tail copy may be several percent off, and the stack's phase at f0/5 (rad)
BALANCE_LIMIT = 1e-3
OPERATING_LIMIT = 0.01
BIAS_LIMIT = 0.005
SAMPLE_BIAS_LIMIT = 0.05
GAIN_LIMIT = 0.05
SAMPLE_GAIN_LIMIT = 0.2
PHASE_LIMIT = 0.1

# Refuse a run in which any stepping method failed as well, so that every compared point
# converged without help
ERRORS = re.compile(spice.ERRORS.pattern + r"|^.*\bfailed\s*$", re.I | re.M)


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
    try:
        return spice.number(name, word)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None


def read_figures(text, names):
    """Each named 'name = value' line exactly once, as a finite number."""
    try:
        return spice.figures(text, names)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None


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
    try:
        return spice.run_text(deck, folder, name, timeout=timeout, log=False, errors=ERRORS)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None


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
    return gm, n


def read_output(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise CompareError(f"ngspice wrote no {name}")
    return path.read_text()


# Sample the mirror's mismatch

def mirror_deck(result, header, seed, drain_v):
    """Shared diode at ibias and one tail copy, its drain at the diode's voltage as its replica holds it."""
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
    return (sizes.tail.w * sizes.tail.parallel / sizes.tail.length) / (sizes.diode.w * sizes.diode.parallel
                                                                       / sizes.diode.length)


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


# Sweep one output stack

def stack_deck(result, header):
    """One main output of the sizing with its output held at VCM.

    Replicas at the sizing's currents set the fixed voltages as the sizing's own point does: the
    input device's source, the nfet cascode gate that holds the input device at PAIR_VDS, the gate
    of the load's reference held at LOAD_VSD and the pfet cascode gate that holds the load there.
    The stack takes them through controlled sources, so they stay put while the output and the
    input gate move. The Q replicas only bias the node DC samples. The input device alone, with its
    drain held, splits the stack's lag into its parts, and a copy of the output in its pair on an
    ideal tail shows what the held source leaves out.
    """
    sizes = result.sizes
    currents = {"main": result.ibias, "q": result.tail3 / 2}
    references = {"main": sizes.load_diode, "q": sizes.q_load}
    lines = [
        f"* One output stack at the sizing's point, written by {GENERATOR}",
        header.strip(),
        f".option temp={TEMP:g} {STACK_OPTIONS}",
        f"Vdd vdd 0 {sizing.VDD}",
        f"Vcm cm 0 {sizing.VCM}",
    ]
    for key, current in currents.items():
        lines += [
            f"* replicas at {current:.4g} A",
            f"Is{key} s{key} 0 {current:.9e}",
            sizing.instance(f"p{key}", f"d{key}", "cm", f"s{key}", "0", sizes.pair),
            f"Ex{key} x{key} 0 s{key} 0 1",
            f"Vd{key} d{key} x{key} {sizing.PAIR_VDS}",
            f"Ie{key} e{key} 0 {current:.9e}",
            f"Eb{key} b{key} 0 d{key} e{key} 1000",
            sizing.instance(f"c{key}", "cm", f"b{key}", f"e{key}", "0", sizes.cascode),
            f"Ig{key} r{key} 0 {current:.9e}",
            sizing.instance(f"ld{key}", f"r{key}", f"g{key}", "vdd", "vdd", references[key]),
            f"Vr{key} vdd rt{key} {sizing.LOAD_VSD}",
            f"Er{key} g{key} 0 r{key} rt{key} 1000",
            f"Vl{key} vdd l{key} {sizing.LOAD_VSD}",
            f"If{key} vdd f{key} {current:.9e}",
            f"Eh{key} h{key} 0 l{key} f{key} 1000",
            sizing.instance(f"k{key}", "cm", f"h{key}", f"f{key}", "vdd", sizes.load_cascode),
        ]
    lines += [
        "* main load at LOAD_VSD, its gate stepped from the reference's",
        "Vstep gmain gstep 0",
        sizing.instance("lr", "lmain", "gstep", "vdd", "vdd", sizes.load),

        "* the stack, its output held at VCM",
        "Esrc src 0 smain 0 1",
        "Vin gate cm 0 ac 1",
        sizing.instance("n", "dn", "gate", "src", "0", sizes.pair),
        "Ecas cas 0 bmain 0 1",
        sizing.instance("c", "on", "cas", "dn", "0", sizes.cascode),
        "Vn out on 0",
        "Eload load 0 gmain 0 1",
        sizing.instance("l", "ln", "load", "vdd", "vdd", sizes.load),
        "Ekas kas 0 hmain 0 1",
        sizing.instance("k", "pn", "kas", "ln", "vdd", sizes.load_cascode),
        "Vp pn out 0",
        "Vout out cm 0",

        "* input device alone, its drain held",
        "Ehold hold 0 dmain 0 1",
        sizing.instance("m", "dm", "gate", "src", "0", sizes.pair),
        "Vm dm hold 0",

        "* the same output in its pair on an ideal tail, its output following the first",
        f"Itail ps 0 {result.point['tail_i']:.9e}",
        sizing.instance("pa", "pda", "gate", "ps", "0", sizes.pair),
        sizing.instance("pb", "pdb", "cm", "ps", "0", sizes.pair),
        sizing.instance("pca", "pon", "cas", "pda", "0", sizes.cascode),
        sizing.instance("pcb", "cm", "cas", "pdb", "0", sizes.cascode),
        "Vpn pout pon 0",
        sizing.instance("pl", "pln", "load", "vdd", "vdd", sizes.load),
        sizing.instance("pk", "ppn", "kas", "pln", "vdd", sizes.load_cascode),
        "Vpp ppn pout 0",
        "Efollow follow cm out cm 1",
        "Vpout pout follow 0",
    ]
    names = {
        "stack_vds": "v(dn) - v(src)",
        "stack_vsd": "v(vdd) - v(ln)",
        "pair_vds": "v(pda) - v(ps)",
        "pair_vsd": "v(vdd) - v(pln)",
        "cascode_gate_main": "v(bmain)",
        "cascode_gate_q": "v(bq)",
        "load_cascode_gate_main": "v(hmain)",
        "load_cascode_gate_q": "v(hq)",
        "pair_drain_v": "v(dmain)",
    }
    span = OUTPUT_STEP * OUTPUT_POINTS
    gate_span = GATE_STEP * GATE_POINTS
    lines += control([
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *[f"let {name} = {expression}" for name, expression in names.items()],
        *[f'echo "{name} = $&{name}"' for name in names],
        f"dc Vout {-span:.6g} {span:.6g} {OUTPUT_STEP:.6g}",
        "let isink = -i(Vout)",
        "let nfet = i(Vn)",
        "let pfet = i(Vp)",
        "wrdata output.txt isink nfet pfet",
        "let pair_isink = -i(Vpout)",
        "let pair_nfet = i(Vpn)",
        "let pair_pfet = i(Vpp)",
        "wrdata pair_output.txt pair_isink pair_nfet pair_pfet",
        f"dc Vstep {-gate_span:.6g} {gate_span:.6g} {GATE_STEP:.6g}",
        "let iload = -i(Vlmain)",
        "wrdata load.txt iload",
        f"ac lin {PHASE_POINTS} {result.f0 / PHASE_POINTS:.9g} {result.f0:.9g}",
        "let path_re = real(-i(Vout))",
        "let path_im = imag(-i(Vout))",
        "let device_re = real(-i(Vm))",
        "let device_im = imag(-i(Vm))",
        "let pair_re = real(-i(Vpout))",
        "let pair_im = imag(-i(Vpout))",
        "wrdata phase.txt path_re path_im device_re device_im pair_re pair_im",
    ])
    return "\n".join(lines), list(names)


def output_conductance(table, nfet_current, pfet_current, source="output sweep"):
    """Slope of the current the output draws at VCM, and the nfet and pfet stacks' shares of it."""
    sweep, isink, nfet, pfet = table
    index = middle_index(sweep, OUTPUT_POINTS, source)
    for label, current, expected in (("input device", nfet[index], nfet_current),
                                     ("load", pfet[index], pfet_current)):
        if not abs(current / expected - 1) <= OPERATING_LIMIT:
            raise CompareError(f"{source}: the {label} carries {current:.4g} A, not {expected:.4g} A")
    return central_slope(sweep, isink, index), central_slope(sweep, nfet, index), -central_slope(sweep, pfet, index)


def phase_lag(frequency, real, imag, f0, source):
    """Phase lag at f0 of a current whose phase grows with frequency, taken against f0/PHASE_POINTS.

    The phase at the lower frequency is not 0, so the difference is scaled by f0/(f0 - f_low).
    """
    low = f0 / PHASE_POINTS
    if len(frequency) != PHASE_POINTS or abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[-1] / f0 - 1) > 1e-6:
        raise CompareError(f"{source}: the AC points are not {PHASE_POINTS} from {low:g} to {f0:g} Hz")
    first, last = complex(real[0], imag[0]), complex(real[-1], imag[-1])
    if not first.real > 0 or abs(cmath.phase(first)) > PHASE_LIMIT:
        raise CompareError(f"{source}: the current at {low:g} Hz does not follow the gate ({first:.4g} A/V)")
    return -cmath.phase(last / first) * f0 / (f0 - low), first


def compare_stack(result, folder, ut):
    if [ota for ota, _ in sizing.NODE_OUTPUTS["node2"]] != ["ota1"] or sizing.PAIRS["ota1"] != 1:
        raise CompareError("node 2 of the sizing no longer takes exactly one main output")
    progress("sweeping one main output stack and its load, and its AC phase (tt, 27 C)")
    deck, names = stack_deck(result, model_header(CORNER))
    bias = read_figures(run_ngspice(deck, folder, "stack"), names)
    point = result.point
    for name, target in (("stack_vds", sizing.PAIR_VDS), ("stack_vsd", sizing.LOAD_VSD),
                         ("pair_vds", sizing.PAIR_VDS), ("pair_vsd", sizing.LOAD_VSD)):
        if not abs(bias[name] - target) <= BIAS_LIMIT:
            raise CompareError(f"output stack: {name} is {bias[name]:.4g} V, not {target:g} V")

    # Take the output's slope at VCM with the source held, against the sizing's stacks without the
    # other side's share
    predicted = result.conductance["node2"]
    parts = conductance_parts(point)
    held = 2 * parts["nfet"] + parts["pfet"]
    columns = ["v-sweep", "isink", "nfet", "pfet"]
    table = read_table(read_output(folder, "output.txt"), columns, "output sweep")
    total, nfet, pfet = output_conductance(table, point["pmain_id"], point["lmain_id"])
    conductance = Comparison("conductance", {
        "predicted_ps": 1e12 * held,
        "simulated_ps": 1e12 * total,
        "predicted_nfet_ps": 2e12 * parts["nfet"],
        "simulated_nfet_ps": 1e12 * nfet,
        "predicted_pfet_ps": 1e12 * parts["pfet"],
        "simulated_pfet_ps": 1e12 * pfet,
    }, [("conductance_rebuilt", predicted, parts["nfet"] + parts["pfet"], "rebuild"),
        ("conductance", held, total, "conductance")])

    # Take the same output in its pair, whose source follows the drain's pull, against the sizing's figure
    table = read_table(read_output(folder, "pair_output.txt"), ["v-sweep", *[f"pair_{name}" for name in columns[1:]]],
                       "pair output sweep")
    pair_total, pair_nfet, pair_pfet = output_conductance(table, point["tail_i"] / 2, point["lmain_id"],
                                                          "pair output sweep")
    conductance_pair = Comparison("conductance_pair", {
        "predicted_ps": 1e12 * predicted,
        "simulated_ps": 1e12 * pair_total,
        "predicted_nfet_ps": 1e12 * parts["nfet"],
        "simulated_nfet_ps": 1e12 * pair_nfet,
        "predicted_pfet_ps": 1e12 * parts["pfet"],
        "simulated_pfet_ps": 1e12 * pair_pfet,
        "share_of_g": predicted / result.g,
    }, [("conductance_pair", predicted, pair_total, "conductance")])

    # Take one path's phase at f0 against half the sizing's loop figure
    frequency, *parts = read_table(read_output(folder, "phase.txt"), [
        "frequency", "path_re", "path_im", "device_re", "device_im", "pair_re", "pair_im"], "AC phase")
    path, gain = phase_lag(frequency, parts[0], parts[1], result.f0, "AC phase of the stack")
    device, _ = phase_lag(frequency, parts[2], parts[3], result.f0, "AC phase of the input device")
    pair, pair_gain = phase_lag(frequency, parts[4], parts[5], result.f0, "AC phase of the pair")
    g1 = result.copy_gain["tail"] * 2 * result.ibias / (4 * result.n1 * ut)
    for label, found, expected in (("stack", gain, point["pmain_gm"]), ("pair", pair_gain, g1)):
        if not abs(abs(found) / expected - 1) <= GAIN_LIMIT:
            raise CompareError(f"AC phase: the {label} passes {abs(found):.4g} A/V, not {expected:.4g} A/V")
    lag = Comparison("lag", {
        "predicted_rad": result.lag / 2,
        "simulated_rad": path,
        "input_device_rad": device,
        "cascode_node_rad": path - device,
        "pair_rad": pair,
        "loop_predicted_rad": result.lag,
        "loop_simulated_rad": 2 * path,
    }, [("lag", result.lag / 2, path, "lag")])

    # Take the whole load's slope factor against the sizing's
    load_table = read_table(read_output(folder, "load.txt"), ["v-sweep", "iload"], "load gate sweep")
    simulated_n = slope_factor(load_table, point["load_id_main"], ut)
    load_n = Comparison("load_n", {"predicted": result.n_load, "simulated": simulated_n,
                                   "first_unit": point["lmain_id"] / (point["lmain_gm"] * ut)},
                        [("load_n_rebuilt", result.n_load, load_slope_factor(point, ut), "rebuild"),
                         ("load_n", result.n_load, simulated_n, "n")])
    return conductance, conductance_pair, lag, load_n, bias


def conductance_parts(point, key="main"):
    """One output's conductance as the sizing counts it: the nfet stack in its pair, and the pfet stack.

    Each cascode divides its stack's conductance by its gm + gmbs, and the other input device of
    the pair takes back half of the input device's part.
    """
    nfet = 0.5 * point[f"p{key}_gds"] * point[f"c{key}_gds"] / (point[f"c{key}_gm"] + point[f"c{key}_gmbs"])
    pfet = point[f"load_gds_{key}"] * point[f"k{key}_gds"] / (point[f"k{key}_gm"] + point[f"k{key}_gmbs"])
    return {"nfet": nfet, "pfet": pfet}


def load_slope_factor(point, ut):
    """n of the whole series load, from the gate step of the sizing's point."""
    return point["load_id_main"] / (point["load_gm_main"] * ut)


# Sample the node DC

def offset_deck(result, header, seed, bias):
    """Node 1's two outputs into the node held at VCM.

    OTA2's pair reads node 2 and gives node 1 its main output from drain A, so that pair is the
    pair that reads the node, and its offset is already in the main output's current. OTA3's pair
    gives the Q output from drain B with both gates at VCM, where the servo holds node 3, so its
    offset is in the Q output's current. The main pair sits on a tail copy of a shared diode at
    ibias, the Q pair on a 1:1 copy of the Q tail diode at the whole Q tail, and each load on its own
    reference. Ideal replicas hold each tail copy's drain at its diode's voltage and each
    reference's drain at LOAD_VSD, as the design's replicas do, and the cascode gates are the
    nominal stack's. A second point with OFFSET_STEP on OTA2's gate A gives the slope that the loop
    works through.
    """
    sizes = result.sizes
    outputs = {"main": (result.ibias, sizes.load_diode, sizes.load, "a", "gamain"),
               "q": (result.tail3 / 2, sizes.q_load, sizes.q_load, "b", "cm")}
    tails = {"main": (result.ibias, sizes.diode, sizes.tail),
             "q": (result.tail3, sizes.q_diode, sizes.q_diode)}
    lines = [
        f"* Node DC, sample {seed}, written by {GENERATOR}",
        header.strip(),
        f".option temp={TEMP:g} seed={seed}",
        f"Vdd vdd 0 {sizing.VDD}",
        f"Vcm cm 0 {sizing.VCM}",
        "Vnode node cm 0",
        "Vstep gamain cm 0",
    ]
    for key, (current, reference, load, side, gate) in outputs.items():
        drains = {"a": "cm", "b": "cm"}
        drains[side] = f"o{key}"
        diode_current, diode, tail = tails[key]
        lines += [
            f"* {key} output",
            f"Id{key} 0 gd{key} {diode_current:.9e}",
            sizing.instance(f"d{key}", f"gd{key}", f"gd{key}", "0", "0", diode),
            f"Et{key} te{key} 0 gd{key} 0 1",
            f"Vt{key} te{key} td{key} 0",
            sizing.instance(f"t{key}", f"td{key}", f"gd{key}", "0", "0", tail),
            f"Ft{key} s{key} 0 Vt{key} 1",
            sizing.instance(f"a{key}", f"da{key}", gate, f"s{key}", "0", sizes.pair),
            sizing.instance(f"b{key}", f"db{key}", "cm", f"s{key}", "0", sizes.pair),
            f"Vc{key} c{key} 0 {bias[f'cascode_gate_{key}']:.9g}",
            sizing.instance(f"ca{key}", drains["a"], f"c{key}", f"da{key}", "0", sizes.cascode),
            sizing.instance(f"cb{key}", drains["b"], f"c{key}", f"db{key}", "0", sizes.cascode),
            f"Ig{key} r{key} 0 {current:.9e}",
            sizing.instance(f"lr{key}", f"r{key}", f"g{key}", "vdd", "vdd", reference),
            f"Vr{key} vdd rt{key} {sizing.LOAD_VSD}",
            f"Er{key} g{key} 0 r{key} rt{key} 1000",
            sizing.instance(f"l{key}", f"l{key}", f"g{key}", "vdd", "vdd", load),
            f"Vk{key} k{key} 0 {bias[f'load_cascode_gate_{key}']:.9g}",
            sizing.instance(f"k{key}", f"o{key}", f"k{key}", f"l{key}", "vdd", sizes.load_cascode),
            f"Vo{key} o{key} node 0",
        ]
    figures = {
        "main_a": "i(Vomain)",
        "q_a": "i(Voq)",
        "main_vds": "v(damain) - v(smain)",
        "q_vds": "v(dbq) - v(sq)",
        "main_vsd": "v(vdd) - v(lmain)",
        "q_vsd": "v(vdd) - v(lq)",
        "total": "i(Vomain) + i(Voq)",
    }
    lines += control([
        "op",
        *[f"let {name} = {expression}" for name, expression in figures.items()],
        f"alter Vstep = {OFFSET_STEP:.6g}",
        "op",
        f"let slope = (i(Vomain) + i(Voq) - op1.total) / {OFFSET_STEP:.6g}",
        *[f'echo "{name} = $&op1.{name}"' for name in figures if name != "total"],
        'echo "slope = $&slope"',
    ])
    return "\n".join(lines), [*[name for name in figures if name != "total"], "slope"]


def offset_sample(result, header, seed, bias, folder):
    """One sample's figures, with its devices checked to sit near the sizing's voltages."""
    deck, names = offset_deck(result, header, seed, bias)
    figures = read_figures(run_ngspice(deck, folder, f"node{seed}"), names)
    for name, target in (("main_vds", sizing.PAIR_VDS), ("q_vds", sizing.PAIR_VDS),
                         ("main_vsd", sizing.LOAD_VSD), ("q_vsd", sizing.LOAD_VSD)):
        if not abs(figures[name] - target) <= SAMPLE_BIAS_LIMIT:
            raise CompareError(f"node sample {seed}: {name} is {figures[name]:.4g} V, not near {target:g} V")

    # Check that OTA2's gate A pulls the node with its own g and the inverting sign
    g1 = result.copy_gain["tail"] * result.g
    if not abs(-figures["slope"] / g1 - 1) <= SAMPLE_GAIN_LIMIT:
        raise CompareError(f"node sample {seed}: OTA2's gate moves the node's current by {figures['slope']:.4g} A/V, "
                           f"not -{g1:.4g} A/V")
    return figures


def node_voltage(figures, g):
    """The DC that balances node 1 in one sample: the outputs' current over g."""
    return (figures["main_a"] + figures["q_a"]) / g


def node_sigma(voltages, repeat, first):
    """Sigma of the node DC; the seed must repeat and the samples must differ."""
    if len(voltages) != NODE_SAMPLES:
        raise CompareError(f"node run: expected {NODE_SAMPLES} samples, found {len(voltages)}")
    if repeat != first:
        raise CompareError(f"node run: seed {REPEAT_SEED} gave {first} and then {repeat}")
    if len(set(voltages)) != len(voltages):
        raise CompareError("node run: two samples are equal, so the seeds did not take")
    return statistics.stdev(voltages)


def node_parts(result, ut):
    """The terms of the sizing's node DC sigma, V: the reading pair, the main output, the Q pair
    through g3/g1, and the Q output on its 1:1 copy of the Q tail diode."""
    sizes = result.sizes
    n_load = load_slope_factor(result.point, ut)
    scale = 2 * result.n1 * ut
    tail = math.hypot(sizing.sigma_vt(sizes.diode), sizing.sigma_vt(sizes.tail)) / (result.n1 * ut)
    main = math.sqrt(2) * sizing.sigma_vt(sizes.load) / (n_load * ut)
    q = math.sqrt(2) * sizing.sigma_vt(sizes.q_load) / (n_load * ut)
    q_tail = math.sqrt(2) * sizing.sigma_vt(sizes.q_diode) / (result.n1 * ut)
    share = result.tail3 / (2 * result.ibias)
    pair = math.sqrt(2) * sizing.sigma_vt(sizes.pair)
    q_gain = result.tail3 * result.n1 / (2 * result.ibias * result.n3)
    return {"pair": pair,
            "main": scale * math.hypot(main, tail),
            "q_pair": q_gain * pair,
            "q": scale * share * math.hypot(q, q_tail)}


def compare_node(result, folder, ut, bias):
    header = model_header(f"{CORNER}_mm")
    progress(f"running {NODE_SAMPLES} mismatch samples of node 1's outputs ({CORNER}_mm)")
    samples = []
    for seed in range(1, NODE_SAMPLES + 1):
        samples.append(offset_sample(result, header, seed, bias, folder))
        if seed % 20 == 0:
            progress(f"  {seed} of {NODE_SAMPLES}")
    repeat = offset_sample(result, header, REPEAT_SEED, bias, folder)
    voltages = [node_voltage(sample, result.g) for sample in samples]
    simulated = node_sigma(voltages, node_voltage(repeat, result.g), voltages[REPEAT_SEED - 1])
    parts = node_parts(result, ut)
    rebuilt = math.sqrt(sum(value ** 2 for value in parts.values()))

    # Split the sigma into the main output and the Q output, each with its own pair
    main = [sample["main_a"] / result.g for sample in samples]
    q = [sample["q_a"] / result.g for sample in samples]
    return Comparison("node", {
        "samples": NODE_SAMPLES,
        "mean_mv": 1e3 * statistics.fmean(voltages),
        "predicted_mv": 1e3 * result.node_offset,
        "simulated_mv": 1e3 * simulated,
        "standard_error_pct": 100 / math.sqrt(2 * (NODE_SAMPLES - 1)),
        "main_predicted_mv": 1e3 * math.hypot(parts["pair"], parts["main"]),
        "main_simulated_mv": 1e3 * statistics.stdev(main),
        "q_predicted_mv": 1e3 * math.hypot(parts["q_pair"], parts["q"]),
        "q_simulated_mv": 1e3 * statistics.stdev(q),
    }, [("node_rebuilt", result.node_offset, rebuilt, "rebuild"), ("node", result.node_offset, simulated, "node")])


# Simulate the linear biquad

def linear_model(result, ut, servo):
    """The inputs of the sizing's state matrix, rebuilt from its operating point, with a given servo."""
    point = result.point
    copy = result.copy_gain["tail"]
    g1 = copy * 2 * result.ibias / (4 * result.n1 * ut)
    g3 = copy * result.tail3 / (4 * result.n3 * ut)
    gates = (point["pmain_cgg"], 2 * point["pmain_cgg"], 2 * point["pq_cgg"])

    def lag(key):
        return (point[f"p{key}_cdd"] + point[f"p{key}_cdg"] + point[f"c{key}_cgg"]) / point[f"c{key}_gm"]

    return {
        "g": (g1, g1, g3),
        "c": tuple(result.c + gate for gate in gates),
        "conductance": tuple(result.conductance[node] for node in ("node1", "node2", "node3")),
        "lags": (lag("main"), lag("main"), lag("q")),
        "servo": servo,
    }


def study_servo(text):
    """The study's servo point: integral, proportional and output gm as shares of g, and Cs in F.

    The AC deck copies the study's servo, so the run stops when the study's servo lines read
    otherwise, rather than compare a servo the study no longer has.
    """
    lines = {"".join(line.split()).lower() for line in text.splitlines()}
    for label, expected in STUDY_SERVO_LINES.items():
        if "".join(expected.split()).lower() not in lines:
            raise CompareError(f"study model: the servo's {label} line is not {expected!r}")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                values.setdefault(name.lower(), []).append(value)
    point = {}
    for name in ("kp", "ki", "ko", "cs"):
        found = values.get(name, [])
        if len(found) != 1:
            raise CompareError(f"study model: expected one .param {name}, found {len(found)}")
        try:
            point[name] = sizing.parse_quantity(found[0], name, "F" if name == "cs" else "", prefixed=name == "cs")
        except BadInput as error:
            raise CompareError(f"study model: cannot read .param {name}={found[0]}") from error
    return {"integral": 1 / point["ki"], "proportional": 1 / point["kp"], "output": 1 / point["ko"],
            "capacitor": point["cs"]}


def read_study_servo(path=STUDY_MODEL):
    if not path.is_file():
        raise CompareError(f"no study model at {path}")
    return study_servo(path.read_text())


def model_pair(model, f0):
    """f0 and Q of the sizing's own state matrix for these inputs."""
    matrix = sizing.state_matrix(*model["g"], list(model["c"]), model["conductance"], model["lags"],
                                 model["servo"])
    found, quality, _ = sizing.dominant_pair(matrix, 2 * math.pi * f0)
    return found, quality


def biquad_deck(model, f0):
    """The plan's three integrators as VCCS and capacitors, BP mode (input into node 3).

    Each transconductor reads its node through its lag (x_k, a 1 S and tau_k F pole), and out is
    held at 0 through Vout, whose current is the output. The servo is the study's, linear: an
    integral stage from node 3 onto Cs, and an output stage that draws proportional times V3 plus
    output times Vs out of node 3.
    """
    (g1, g2, g3), (c1, c2, c3) = model["g"], model["c"]
    integral, proportional, output, capacitor = model["servo"]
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
        f"Gso n3 0 ns 0 {output:.9e}",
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
    model = linear_model(result, ut, (own["integral_s"], own["proportional_s"], own["output_s"], own["capacitor_f"]))
    rebuilt = model_pair(model, result.f0)
    checks = [("q_rebuilt_f0", result.f0_losses, rebuilt[0], "rebuild"),
              ("q_rebuilt_q", result.q, rebuilt[1], "rebuild")]

    # Simulate with the study's servo point, against the sizing's model at the same node conductances.
    # Its integral and output path moves f0 and Q by under 0.1 % here, inside the AC tolerance, so its
    # gains are also held to the study's.
    servo = read_study_servo()
    study = linear_model(result, ut, (servo["integral"] * result.g, servo["proportional"] * result.g,
                                      servo["output"] * result.g, servo["capacitor"]))
    for index, name in enumerate(("integral", "proportional", "output", "capacitor")):
        checks.append((f"q_servo_{name}", model["servo"][index], study["servo"][index], "rebuild"))
    runs = {"sizing": (study, (result.f0_losses, result.q))}
    for label, node in LOSS_NODES.items():
        loss = LOSS_SHARE * result.g
        runs[label] = (with_loss(study, node, loss), model_pair(with_loss(model, node, loss), result.f0))
    figures = {"g1_ns": 1e9 * model["g"][0], "g3_ns": 1e9 * model["g"][2],
               "node3_share": model["conductance"][2] / result.g,
               "servo_integral_ns": 1e9 * own["integral_s"], "servo_proportional_ns": 1e9 * own["proportional_s"],
               "servo_output_ns": 1e9 * own["output_s"], "servo_capacitor_pf": 1e12 * own["capacitor_f"],
               "study_integral_ns": 1e9 * study["servo"][0], "study_proportional_ns": 1e9 * study["servo"][1],
               "study_output_ns": 1e9 * study["servo"][2], "study_capacitor_pf": 1e12 * study["servo"][3]}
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
        gm, n = compare_pair(result, folder, ut)
        mirror = compare_mirror(result, folder, ut, result.point["diode_v"])
        biquad = compare_biquad(result, folder, ut)
        conductance, conductance_pair, lag, load_n, bias = compare_stack(result, folder, ut)
        node = compare_node(result, folder, ut, bias)
    return [gm, n, mirror, biquad, conductance, conductance_pair, lag, load_n, node]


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
