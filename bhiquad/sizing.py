# Weak-inversion sizing of the biquad

import importlib
import math
import re
import tempfile
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

from . import spice
from .area import biquad_area
from .errors import BadInput
from .inputs import BIAS_RANGE, parse_quantity
from .pdk.sky130 import DEVICES, MISMATCH, model_header

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VDD = 1.2
VCM = 0.7
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20.0, 27.0, 85.0)

# Drain-source voltage of an input device under its cascode, of a tail under its cascode (in
# Ut) and of a load above its cascode, and the step that measures a load stack's conductance
PAIR_VDS = 0.15
TAIL_VDS_UT = 4.5
LOAD_VSD = 0.2
STEP = 0.01
GATE_STEP = 0.001

# Limits the sizing holds
GATE_DRIVE_UT = 4.0
HEADROOM_UT = 4.0
SIGMA_TARGET = 0.03
CONDUCTANCE_SHARE = 0.007
COPY_GAIN_TOLERANCE = 0.02
LAG_LIMIT = 0.02
OP_WINDOW = 0.010
OP_WINDOW_SIGMAS = 4.0
AREA_LIMIT = 50000.0
STABILITY = 1e-6

# Sweeps: f0 over the tuning range at the nominal Q bias, Q over its range at the nominal f0
F0_RANGE = (1e3, 10e3)
F0_NOMINAL = 5e3
Q_RANGE = (1.0, 8.0)

# Outputs on each node: (transconductor, sign); the servo adds its own on node 3
NODE_OUTPUTS = {
    "node1": [("ota2", -1), ("ota3", +1)],
    "node2": [("ota1", +1)],
    "node3": [("ota2", +1), ("ota3", -1)],
}
PAIRS = {"ota1": 1, "ota2": 2, "ota3": 2}

# Servo figures, each read from the drawn servo's module under its own name there
SERVO_FIGURES = {
    "SERVO_INTEGRAL": "INTEGRAL_SHARE",
    "SERVO_PROPORTIONAL": "PROPORTIONAL_SHARE",
    "SERVO_OUTPUT": "OUTPUT_SHARE",
    "SERVO_LIMIT": "LIMIT_SHARE",
    "SERVO_CAPACITOR": "CAPACITANCE",
}

# Figures of the bank's supply deck, and the share of the VDD current that its branches may miss
SUPPLY_FIGURES = ("bank_a", "bias_input_a", "vcn_a", "vcp_a", "vct_a", "total_a")
SUPPLY_BALANCE = 1e-3


class SizingError(Exception):
    """The sizing could not be computed: a missing tool, a failed run or an unreadable result."""


class SizingRefused(BadInput):
    """A sizing that fails one of its checks; the argument names the check."""


def servo_module():
    # Import here, because the circuits package imports the bank, which imports this module. The
    # package's name servo is the netlist function, so the module comes from the import system.
    return importlib.import_module(".circuits.servo", __package__)


def servo_branches():
    """The servo's currents to ground in units of ibias, clamp included, named servo_*."""
    shares = servo_module().supply_shares(clamp=True)
    return {f"servo_{name.replace(' ', '_')}": share for name, share in shares.items()}


def __getattr__(name):
    if name in SERVO_FIGURES:
        return getattr(servo_module(), SERVO_FIGURES[name])
    if name == "SERVO_BRANCHES":
        return servo_branches()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


@dataclass(frozen=True)
class Device:
    dev: str
    w: float
    l: float
    series: int = 1      # units of L in series, for channels longer than one unit may be
    parallel: int = 1    # units side by side, for copies drawn from the diode's own unit

    @property
    def area(self):
        return self.w * self.l * self.series * self.parallel

    @property
    def length(self):
        return self.l * self.series

    @property
    def model(self):
        return DEVICES[self.dev]["model"]

    @property
    def polarity(self):
        return DEVICES[self.dev]["polarity"]


@dataclass(frozen=True)
class Sizes:
    diode: Device = Device("nfet_01v8_lvt", 8, 16)
    tail: Device = Device("nfet_01v8_lvt", 8, 16, 1, 2)
    tail_cascode: Device = Device("nfet_01v8_lvt", 4, 4, 1, 2)
    pair: Device = Device("nfet_01v8_lvt", 16, 2)
    cascode: Device = Device("nfet_01v8_lvt", 1, 1)
    load: Device = Device("pfet_01v8_lvt", 3, 20, 4)
    load_cascode: Device = Device("pfet_01v8_lvt", 1, 1)
    load_diode: Device = Device("pfet_01v8_lvt", 3, 20, 4)
    q_load: Device = Device("pfet_01v8_lvt", 1.5, 20, 4)
    translinear: Device = Device("nfet_01v8_lvt", 8, 8)
    q_diode: Device = Device("nfet_01v8_lvt", 4, 16)


@dataclass
class Check:
    name: str
    value: float
    limit: float
    kind: str            # "max" or "min"
    where: str = ""

    @property
    def passed(self):
        if self.kind not in ("max", "min"):
            raise ValueError(f"check {self.name}: kind {self.kind!r} is neither max nor min")
        if not math.isfinite(self.value):
            return False
        return self.value <= self.limit if self.kind == "max" else self.value >= self.limit

    def line(self, named=True):
        bound = "at most" if self.kind == "max" else "at least"
        state = "pass" if self.passed else "FAIL"
        where = f" ({self.where})" if self.where else ""
        name = f"{self.name}: " if named else ""
        return f"{name}{self.value:.4g} against {bound} {self.limit:.4g}{where}: {state}"


@dataclass
class Sizing:
    f0: float
    c: float
    qbias: float
    iref: float
    sizes: Sizes
    g: float = 0.0
    ibias: float = 0.0
    tail3: float = 0.0
    n1: float = 0.0
    n3: float = 0.0
    q_ideal: float = 0.0
    q: float = 0.0
    f0_losses: float = 0.0
    conductance: dict = field(default_factory=dict)
    lag: float = 0.0
    copy_gain: dict = field(default_factory=dict)
    sigma_f0: float = 0.0
    node_offset: float = 0.0
    gate_drive: dict = field(default_factory=dict)
    area: float = 0.0
    area_parts: object = None
    supply: float = 0.0
    supply_parts: dict = field(default_factory=dict)
    servo: dict = field(default_factory=dict)
    largest_real: float = 0.0
    headroom: tuple = (math.inf, "")
    n_load: float = 0.0
    point: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)

    @property
    def failed(self):
        return [check for check in self.checks if not check.passed]


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def tail_vds(temp):
    return TAIL_VDS_UT * thermal_voltage(temp)


# ngspice runs

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, needed):
    """Read 'name = value' lines; fail on a missing figure or a value that is not a number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SizingError(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SizingError(f"no figure for {', '.join(missing)}")
    bad = [name for name in needed if not math.isfinite(figures[name])]
    if bad:
        raise SizingError(f"figure {bad[0]} is not finite")
    return figures


def positive(figures, names):
    """Refuse a figure that must be above 0 (a current, a gm, a capacitance) and is not."""
    bad = [name for name in names if not figures[name] > 0]
    if bad:
        raise SizingError(f"figure {bad[0]} is {figures[bad[0]]:g}, not above 0")
    return figures


def run_ngspice(deck, needed, timeout=120):
    """Run one deck in a fresh folder and return its figures."""
    with tempfile.TemporaryDirectory(prefix="bhiquad-sizing-") as folder:
        try:
            text = spice.run_text(deck, folder, "op", timeout=timeout, log=False)
        except spice.SpiceError as error:
            raise SizingError(str(error)) from None
    return parse_figures(text, needed)


def instance(name, d, g, s, b, device):
    """One device, or its units: chains of series units from the source up, repeated side by
    side; the first unit is named X<name>."""
    lines = []
    for column in range(device.parallel):
        prefix = name if column == 0 else f"{name}p{column}"
        nodes = [s] + [f"{prefix}_{k}" for k in range(1, device.series)] + [d]
        for k in range(device.series):
            label = prefix if k == 0 else f"{prefix}_{k}"
            lines.append(f"X{label} {nodes[k + 1]} {g} {nodes[k]} {b} {device.model} w={device.w:g} l={device.l:g}")
    return "\n".join(lines)


def probe(name, device, quantity):
    return f"@m.x{name}.m{device.model}[{quantity}]"


# Operating points at the design corner

def point_deck(sizes, currents, header, temp):
    """Each stack of a transconductor alone at its current, with the voltages it sees.

    currents: main (one side of a g1 or g2 pair), q (one side of a Q pair), ibias (diode).
    Each input device's drain sits PAIR_VDS above its source. Each load and its reference
    sit LOAD_VSD below VDD, the reference's gate set to carry the current. The shared diode
    and the tail copy each sit under a cascode on one gate, which holds the tail's drain at
    tail_vds, and the diode takes its gate from its cascode's drain, so no copy gains from
    DIBL. The tail's cascode has its drain at the main pair's source. A high-gain source sets
    each cascode's gate, with an output cascode's drain at VCM. A load may be a series stack,
    so its conductance comes from a second point with its drain moved by STEP.
    """
    lines = ["* Operating points for the sizing", header, f".option temp={temp:g}",
             f"Vdd vdd 0 {VDD}", f"Vcm cm 0 {VCM}"]
    loads = {"main": sizes.load, "q": sizes.q_load}
    for key, current in (("main", currents["main"]), ("q", currents["q"])):
        # Input device and its cascode
        lines += [f"Is{key} s{key} 0 {current:.6e}",
                  instance(f"p{key}", f"d{key}", "cm", f"s{key}", "0", sizes.pair),
                  f"Ex{key} x{key} 0 s{key} 0 1", f"Vd{key} d{key} x{key} {PAIR_VDS}",
                  f"Ie{key} e{key} 0 {current:.6e}",
                  f"Eg{key} b{key} 0 d{key} e{key} 1000",
                  instance(f"c{key}", "cm", f"b{key}", f"e{key}", "0", sizes.cascode)]

        # A copy of the load whose gate can be stepped, for the whole stack's gm
        lines += [f"Ew{key} w{key} 0 lg{key} 0 1", f"Vs{key} ws{key} w{key} 0",
                  f"Ez{key} z{key} 0 r{key} 0 1", f"Vw{key} lz{key} z{key} 0",
                  instance(f"lw{key}", f"lz{key}", f"ws{key}", "vdd", "vdd", loads[key])]

        # pfet load under its bias diode, and its cascode
        load = loads[key]
        lines += [f"Ig{key} r{key} 0 {current:.6e}",
                  instance(f"ld{key}", f"r{key}", f"lg{key}", "vdd", "vdd", load),
                  f"Vr{key} vdd rt{key} {LOAD_VSD}", f"Er{key} lg{key} 0 r{key} rt{key} 1000",
                  f"Ey{key} y{key} 0 r{key} 0 1", f"Vl{key} ls{key} y{key} 0",
                  instance(f"l{key}", f"ls{key}", f"lg{key}", "vdd", "vdd", load),
                  f"If{key} vdd f{key} {current:.6e}",
                  f"Eh{key} h{key} 0 ls{key} f{key} 1000",
                  instance(f"k{key}", "cm", f"h{key}", f"f{key}", "vdd", sizes.load_cascode)]

    # Shared diode and one tail copy, each under its cascode, the tail's below the main pair's source
    diode_cascode = replace(sizes.tail_cascode, parallel=1)
    lines += [f"Id 0 gd {currents['ibias']:.6e}", instance("dc", "gd", "gt", "zd", "0", diode_cascode),
              instance("d", "zd", "gd", "0", "0", sizes.diode),
              f"Vtv tv 0 {tail_vds(temp):.6g}", "Egt gt 0 tv tt 1000",
              "Et st 0 smain 0 1", "Vt st sc 0", instance("tc", "sc", "gt", "tt", "0", sizes.tail_cascode),
              instance("t", "tt", "gd", "0", "0", sizes.tail)]

    names = []
    prints = []
    probes = [("pmain", sizes.pair), ("pq", sizes.pair), ("cmain", sizes.cascode), ("cq", sizes.cascode),
              ("kmain", sizes.load_cascode), ("kq", sizes.load_cascode), ("lmain", sizes.load), ("lq", sizes.q_load)]
    for key, device in probes:
        for quantity in ("gm", "id", "gds", "cgg", "cdd", "cdg", "gmbs"):
            names.append(f"{key}_{quantity}")
            prints.append(f"let {key}_{quantity} = abs({probe(key, device, quantity)})")
    prints += ["let tail_i = i(Vt)", "let diode_v = v(gd)"]
    names += ["tail_i", "diode_v"]

    # Room left to each cascode between its source and the output at VCM, and to the tail and its
    # cascode below the main pair's source
    for key in ("main", "q"):
        prints += [f"let room_n_{key} = v(cm) - v(d{key})", f"let room_p_{key} = v(ls{key}) - v(cm)"]
        names += [f"room_n_{key}", f"room_p_{key}"]
    prints += ["let room_tail = v(tt)", "let room_tail_cascode = v(smain) - v(tt)"]
    names += ["room_tail", "room_tail_cascode"]
    for key in ("main", "q"):
        prints += [f"let load0_{key} = i(Vl{key})", f"let stack0_{key} = i(Vw{key})"]
    lines += [".control", "set num_threads=1", "op", *prints]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    first = len(names)

    # Stack conductances from a second point
    lines += [f"alter Vl{key} = {-STEP}" for key in ("main", "q")]
    lines += [f"alter Vs{key} = {-GATE_STEP}" for key in ("main", "q")]
    lines.append("op")
    for key in ("main", "q"):
        lines += [f"let load_gds_{key} = abs(i(Vl{key}) - op1.load0_{key}) / {STEP}",
                  f"let load_gm_{key} = abs(i(Vw{key}) - op1.stack0_{key}) / {GATE_STEP}",
                  f"let load_id_{key} = abs(op1.stack0_{key})"]
        names += [f"load_gds_{key}", f"load_gm_{key}", f"load_id_{key}"]
    lines += [f'echo "{name} = $&{name}"' for name in names[first:]]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def operating_point(sizes, currents, header, temp, runner):
    """Run point_deck and refuse a figure that must be above 0 and is not."""
    deck, needed = point_deck(sizes, currents, header, temp)
    return positive(runner(deck, needed),
                    [name for name in needed if not name.endswith("_cdd") and not name.startswith("room_")])


def diode_deck(sizes, currents, header):
    """Every diode of the design alone at its lowest current, at every temperature."""
    lines = ["* Gate drive of every diode", header, f"Vdd vdd 0 {VDD}"]
    diodes = []
    for name, device, current in currents:
        if device.polarity == "n":
            lines += [f"I{name} 0 {name} {current:.6e}", instance(name, name, name, "0", "0", device)]
            drive = f"v({name})"
        else:
            lines += [f"I{name} {name} 0 {current:.6e}", instance(name, name, name, "vdd", "vdd", device)]
            drive = f"v(vdd) - v({name})"
        diodes.append((name, drive))
    names = []
    lines += [".control", "set num_threads=1"]
    for index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp:g}", "op"]
        for name, drive in diodes:
            figure = f"{name}_t{index}"
            lines += [f"let {figure} = {drive}", f'echo "{figure} = $&{figure}"']
            names.append(figure)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# Linear model: poles of the biquad with losses, lags and the servo

def characteristic(matrix):
    """Coefficients of det(sI - A), highest power first (Faddeev-LeVerrier).

    The recursion runs in exact fractions of the matrix's floats, because fast lag poles
    spread the entries over several decades and the float recursion then cancels away the
    low-order coefficients.
    """
    size = len(matrix)
    exact = [[Fraction(value) for value in row] for row in matrix]
    coefficients = [Fraction(1)]
    m = [[Fraction(0)] * size for _ in range(size)]
    for k in range(1, size + 1):
        product = [[sum(exact[i][x] * m[x][j] for x in range(size)) for j in range(size)] for i in range(size)]
        m = [[product[i][j] + (coefficients[-1] if i == j else 0) for j in range(size)] for i in range(size)]
        trace = sum(sum(exact[i][x] * m[x][i] for x in range(size)) for i in range(size))
        coefficients.append(-trace / k)
    return [float(value) for value in coefficients]


def roots(coefficients, steps=500):
    """Roots of a polynomial by Durand-Kerner, a fixed count of steps."""
    lead = coefficients[0]
    monic = [value / lead for value in coefficients]
    degree = len(monic) - 1
    scale = max(1.0, max(abs(value) for value in monic[1:]) ** (1 / degree))
    guesses = [scale * (0.4 + 0.9j) ** k for k in range(degree)]
    for _ in range(steps):
        updated = []
        for i, root in enumerate(guesses):
            value = sum(c * root ** (degree - k) for k, c in enumerate(monic))
            denominator = 1.0
            for j, other in enumerate(guesses):
                if j != i:
                    denominator *= root - other
            updated.append(root - value / denominator if denominator != 0 else root + 1e-9)
        guesses = updated
    return guesses


def state_matrix(g1, g2, g3, c, conductance=(0.0, 0.0, 0.0), lags=(0.0, 0.0, 0.0), servo=None):
    """State matrix of the three integrators, with node conductances, one lag per
    transconductor (time constant, s) and the servo (integral gm onto its capacitor,
    proportional gm and output gm into node 3, its capacitor). c is one capacitance for all
    three nodes or a list of three."""
    c = list(c) if isinstance(c, (list, tuple)) else [c, c, c]
    states = ["v1", "v2", "v3"]
    lagged = [k for k in range(3) if lags[k] > 0]
    states += [f"x{k + 1}" for k in lagged]
    if servo:
        states.append("vs")
    index = {name: i for i, name in enumerate(states)}
    size = len(states)
    a = [[0.0] * size for _ in range(size)]

    def source(k):
        return index[f"x{k + 1}"] if k in lagged else index[f"v{k + 1}"]

    # C1 dv1 = -g2 v2 + g3 v3; C2 dv2 = g1 v1; C3 dv3 = g2 v2 - g3 v3
    a[0][source(1)] += -g2 / c[0]
    a[0][source(2)] += g3 / c[0]
    a[1][source(0)] += g1 / c[1]
    a[2][source(1)] += g2 / c[2]
    a[2][source(2)] += -g3 / c[2]
    for k in range(3):
        a[k][k] += -conductance[k] / c[k]
    for k in lagged:
        row = index[f"x{k + 1}"]
        a[row][index[f"v{k + 1}"]] += 1 / lags[k]
        a[row][row] += -1 / lags[k]
    if servo:
        integral, proportional, output, capacitor = servo
        row = index["vs"]
        a[row][2] += integral / capacitor
        a[2][row] += -output / c[2]
        a[2][2] += -proportional / c[2]
    return a


def dominant_pair(matrix, w0):
    """f0 and Q of the complex pole pair nearest to w0, and the largest real part of any pole.

    The matrix is scaled by w0 first, so the polynomial's roots lie near 1 and the
    fast lag poles do not swamp the pair.
    """
    scaled = [[value / w0 for value in row] for row in matrix]
    poles = [pole * w0 for pole in roots(characteristic(scaled))]
    complex_poles = [pole for pole in poles if pole.imag > 1e-6 * abs(pole)]
    if not complex_poles:
        raise SizingError("the linear model has no complex pole pair")
    pole = min(complex_poles, key=lambda p: abs(abs(p) - w0))
    magnitude = abs(pole)
    quality = magnitude / (-2 * pole.real) if pole.real != 0 else math.inf
    return magnitude / (2 * math.pi), quality, max(p.real for p in poles)


# Mismatch and offsets

def sigma_vt(device):
    return MISMATCH[device.dev] / math.sqrt(device.area)


def sigma_f0(sizes, n1, ut):
    """Relative sigma of f0: the shared diode enters fully, each tail copy through half of f0's log."""
    scale = n1 * ut
    diode = sigma_vt(sizes.diode) / scale
    tail = sigma_vt(sizes.tail) / scale
    return math.sqrt(diode ** 2 + 0.25 * (tail ** 2 + tail ** 2))


def node_offset(sizes, n1, n_load, ut, q_share=0.5, q_gain=0.5):
    """Sigma of an integrator node's DC, V.

    The pair that reads the node adds its input offset. Each output on the node adds its
    offset current, the load's error against its half tail, which the loop of g1 and g2
    turns into a voltage over g = ibias/(2 n1 Ut). A node takes one main output, whose side
    carries ibias, and one output of the Q transconductor, whose side carries q_share times
    ibias (iq/iref), on a tail that is a 1:1 copy of the Q tail diode. The Q pair's own input
    offset reaches the node as a current through g3, so it counts q_gain (g3/g) times.
    """
    pair = math.sqrt(2) * sigma_vt(sizes.pair)
    tail = math.sqrt(sigma_vt(sizes.diode) ** 2 + sigma_vt(sizes.tail) ** 2) / (n1 * ut)
    q_tail = math.sqrt(2) * sigma_vt(sizes.q_diode) / (n1 * ut)
    main = math.sqrt(2) * sigma_vt(sizes.load) / (n_load * ut)
    q = math.sqrt(2) * sigma_vt(sizes.q_load) / (n_load * ut)
    scale = 2 * n1 * ut
    return math.sqrt(pair ** 2 + (q_gain * pair) ** 2 + (scale * math.hypot(main, tail)) ** 2
                     + (scale * q_share * math.hypot(q, q_tail)) ** 2)


# The sizing

def check_design_inputs(f0, c, qbias, iref):
    f0 = parse_quantity(f0, "--f0", "Hz")
    c = parse_quantity(c, "--c", "F", prefixed=True)
    qbias = parse_quantity(qbias, "--qbias", "A", prefixed=True)
    iref = parse_quantity(iref, "--iref", "A", prefixed=True)
    if not F0_RANGE[0] * (1 - 1e-9) <= f0 <= F0_RANGE[1] * (1 + 1e-9):
        raise BadInput("--f0", f"{f0:g} Hz is outside the tuning range of {F0_RANGE[0]:g} to {F0_RANGE[1]:g} Hz")
    if not 0.5e-12 * (1 - 1e-9) <= c <= 50e-12 * (1 + 1e-9):
        raise BadInput("--c", f"{c:g} F is outside 0.5 to 50 pF")
    for argument, current in (("--qbias", qbias), ("--iref", iref)):
        if not BIAS_RANGE[0] * (1 - 1e-9) <= current <= BIAS_RANGE[1] * (1 + 1e-9):
            raise BadInput(argument, f"{current:g} A is outside {BIAS_RANGE[0]:g} to {BIAS_RANGE[1]:g} A")
    return f0, c, qbias, iref


def size(f0="5k", c="5p", qbias="20n", iref="40n", sizes=None, corner="tt", temp=27.0,
         pdk_root=None, pdk=None, runner=run_ngspice, floorplan=biquad_area, refuse=True):
    """Size the biquad for f0, C and the Q bias; refuse a sizing that fails a check."""
    f0, c, qbias, iref = check_design_inputs(f0, c, qbias, iref)
    sizes = sizes or Sizes()
    try:
        headers = {name: model_header(name, pdk_root, pdk) for name in CORNERS}
    except ValueError as error:
        raise BadInput("--pdk-root", str(error)) from None
    if corner not in headers:
        raise BadInput("--corner", f"unknown corner {corner!r}; use {', '.join(CORNERS)}")
    ut = thermal_voltage(temp)
    result = Sizing(f0=f0, c=c, qbias=qbias, iref=iref, sizes=sizes)

    # Main bias: g = 2 pi f0 sqrt(C1 C2) with the input gates on nodes 1 and 2, and
    # ibias = 2 n Ut g with n read at that bias, a fixed count of passes
    n1 = 1.3
    gates = {"node1": 0.0, "node2": 0.0, "node3": 0.0}
    for _ in range(3):
        g = 2 * math.pi * f0 * math.sqrt((c + gates["node1"]) * (c + gates["node2"]))
        ibias = 2 * n1 * ut * g
        tail3 = 2 * ibias * qbias / iref
        point = operating_point(sizes, {"main": ibias, "q": tail3 / 2, "ibias": ibias}, headers[corner], temp,
                                runner)
        n1 = point["pmain_id"] / (point["pmain_gm"] * ut)
        gates = {"node1": point["pmain_cgg"], "node2": 2 * point["pmain_cgg"], "node3": 2 * point["pq_cgg"]}
    n3 = point["pq_id"] / (point["pq_gm"] * ut)
    result.g = g
    q_design = (iref / qbias) * (n3 / n1)
    if not Q_RANGE[0] / 2 <= q_design <= Q_RANGE[1] * 2:
        raise BadInput("--qbias", f"{qbias:g} A gives Q of {q_design:.4g}, outside {Q_RANGE[0] / 2:g} to "
                       f"{Q_RANGE[1] * 2:g} (the Q sweep's range with a factor of 2 to spare)")
    result.ibias, result.tail3, result.n1, result.n3 = ibias, tail3, n1, n3
    result.point = point

    # Transconductance per output: the tail over 4 n Ut, times the tail's copy gain
    copy = point["tail_i"] / (2 * ibias)
    result.copy_gain = {"tail": copy}
    g1 = g2 = copy * 2 * ibias / (4 * n1 * ut)
    g3 = copy * tail3 / (4 * n3 * ut)
    result.q_ideal = (iref / qbias) * (n3 / n1)

    # Output conductance: each cascode divides its stack's conductance by its own gain, with
    # its body transconductance. In a pair on a tail the other side takes back half of the
    # input device's part.
    def output(key):
        nfet = 0.5 * point[f"p{key}_gds"] * point[f"c{key}_gds"] / (point[f"c{key}_gm"] + point[f"c{key}_gmbs"])
        pfet = point[f"load_gds_{key}"] * point[f"k{key}_gds"] / (point[f"k{key}_gm"] + point[f"k{key}_gmbs"])
        return nfet + pfet
    per_output = {"ota1": output("main"), "ota2": output("main"), "ota3": output("q")}
    nodes = ("node1", "node2", "node3")
    conductance = [sum(per_output[ota] for ota, _ in NODE_OUTPUTS[node]) for node in nodes]
    result.conductance = dict(zip(nodes, conductance))

    # Excess phase: the cascode's source node in each output path. The input device's
    # gate-drain transcapacitance counts there too, and it is the largest part.
    def lag_time(key):
        return (point[f"p{key}_cdd"] + point[f"p{key}_cdg"] + point[f"c{key}_cgg"]) / point[f"c{key}_gm"]
    lags = (lag_time("main"), lag_time("main"), lag_time("q"))
    w0 = 2 * math.pi * f0
    result.lag = w0 * (lags[0] + lags[1])

    # Q and f0 with losses, lags, the servo and the input gates on each node
    capacitance = [c + gates[node] for node in nodes]
    drawn = servo_module()
    servo = (drawn.INTEGRAL_SHARE * g, drawn.PROPORTIONAL_SHARE * g, drawn.OUTPUT_SHARE * g, drawn.CAPACITANCE)
    matrix = state_matrix(g1, g2, g3, capacitance, conductance, lags, servo)
    result.f0_losses, result.q, result.largest_real = dominant_pair(matrix, w0)
    result.servo = {"integral_s": servo[0], "proportional_s": servo[1], "output_s": servo[2],
                    "capacitor_f": servo[3], "limit_a": drawn.LIMIT_SHARE * ibias}

    # Mismatch
    n_load = point["load_id_main"] / (point["load_gm_main"] * ut)
    result.n_load = n_load
    result.sigma_f0 = sigma_f0(sizes, n1, ut)
    result.node_offset = node_offset(sizes, n1, n_load, ut, tail3 / (2 * ibias), g3 / g1)

    # Gate drive of every diode at the lowest bias of the sweeps, every corner and temperature
    cold = thermal_voltage(TEMPERATURES[0]) / ut
    lowest_ibias = ibias * cold * F0_RANGE[0] / f0
    lowest_q = min(qbias, iref / Q_RANGE[1] * n3 / n1)
    lowest_tail3 = min(2 * ibias * cold * lowest_q / iref, 2 * lowest_ibias * qbias / iref)
    diodes = [("dmain", sizes.diode, lowest_ibias),
              ("dload", sizes.load_diode, lowest_ibias),
              ("dqload", sizes.q_load, lowest_tail3 / 2),
              ("dqtail", sizes.q_diode, lowest_tail3),
              ("dref", sizes.translinear, iref),
              ("dq", sizes.translinear, lowest_q)]
    worst = {}
    for corner_name in CORNERS:
        deck, needed = diode_deck(sizes, diodes, headers[corner_name])
        figures = runner(deck, needed)
        for name, _, _ in diodes:
            for index, temp_c in enumerate(TEMPERATURES):
                drive = figures[f"{name}_t{index}"] / thermal_voltage(temp_c)
                if name not in worst or drive < worst[name][0]:
                    worst[name] = (drive, f"{corner_name}, {temp_c:g} C")
    result.gate_drive = worst

    # Area and supply estimates
    result.area_parts = floorplan(sizes, c, drawn.CAPACITANCE, pdk_root, pdk)
    result.area = result.area_parts.area
    result.supply_parts = biquad_supply(ibias, tail3, qbias, iref)
    result.supply = sum(result.supply_parts.values())

    rooms = {name: point[name] for name in point if name.startswith("room_")}
    tightest = min(rooms, key=lambda name: rooms[name])
    result.headroom = (rooms[tightest] / ut, tightest)
    largest = max(nodes, key=lambda node: result.conductance[node])
    result.checks = checks(result, (result.conductance[largest] / g, largest), abs(copy - 1), worst)
    if refuse and result.failed:
        first = result.failed[0]
        raise SizingRefused(first.name, first.line(named=False))
    return result


def bank_supply(ib, pairs, diode=True):
    """Supply current of one bank at ib by branch: the bias input into its diode and the tail
    cascodes' bias diode (vct), both left out where the diode is shared, the load reference, a
    tail of 2 ib per pair and the two output cascodes' bias diodes (vcn and vcp), each at ib."""
    return {"bias_input": ib if diode else 0.0, "reference": ib, "tails": 2 * pairs * ib, "cascode_bias": 2 * ib,
            "tail_cascode_bias": ib if diode else 0.0}


def measured_bank_supply(deck, netlist, corner="tt", pdk_root=None, pdk=None, runner=run_ngspice):
    """Supply current of a drawn bank by branch, from its supply deck run with the kit's models and
    the bank's netlist, which go in after the deck's title line. Every branch drawn from VDD must
    be read: their sum must match the VDD source's current."""
    for path in (deck, netlist):
        if not Path(path).is_file():
            raise SizingError(f"no file {path}")
    try:
        header = model_header(corner, pdk_root, pdk)
    except ValueError as error:
        raise BadInput("--pdk-root", str(error)) from None
    title, _, body = Path(deck).read_text().partition("\n")
    text = f"{title}\n{header}\n.include {Path(netlist).resolve()}\n{body}"
    figures = positive(runner(text, SUPPLY_FIGURES), SUPPLY_FIGURES)
    branches = {"bank": figures["bank_a"], "bias_input": figures["bias_input_a"],
                "cascode_bias": figures["vcn_a"] + figures["vcp_a"], "tail_cascode_bias": figures["vct_a"]}
    read = sum(branches.values())
    if abs(read / figures["total_a"] - 1) > SUPPLY_BALANCE:
        raise SizingError(f"the branches read {read:.4g} A of the {figures['total_a']:.4g} A drawn from VDD")
    return branches


def biquad_supply(ibias, tail3, qbias, iref):
    """Supply current of the biquad by branch: every transconductor as a bank (OTA1 and OTA2 on the
    shared main diode, OTA3 at half its tail), the servo's own branches, and the Q tail's bias
    inputs with the Q tail diode's own current."""
    banks = [bank_supply(ibias, PAIRS["ota1"]), bank_supply(ibias, PAIRS["ota2"], diode=False),
             bank_supply(tail3 / 2, PAIRS["ota3"], diode=False)]
    parts = {name: sum(bank[name] for bank in banks) for name in banks[0]}
    parts.update({name: share * ibias for name, share in servo_branches().items()})
    parts["q_tail"] = qbias + iref + tail3
    return parts


def checks(result, share, copy_error, gate_drive):
    """Every check of a sizing, in a fixed order; share is (largest conductance over g, its node)."""
    found = [
        Check("headroom", result.headroom[0], HEADROOM_UT, "min",
              f"cascode drain-source voltage over Ut, {result.headroom[1]}"),
        Check("sigma", result.sigma_f0, SIGMA_TARGET, "max", "relative sigma of f0, tt, 27 C"),
        Check("conductance", share[0], CONDUCTANCE_SHARE, "max", f"largest node conductance over g, {share[1]}"),
        Check("poles", result.largest_real / (2 * math.pi * result.f0), -STABILITY, "max",
              "largest real part of any pole over 2 pi f0"),
        Check("copy_gain", copy_error, COPY_GAIN_TOLERANCE, "max", "tail copy gain error"),
        Check("lag", result.lag, LAG_LIMIT, "max", "excess phase of the g1-g2 loop at f0, rad"),
        Check("op_window", OP_WINDOW_SIGMAS * result.node_offset, OP_WINDOW, "max", "4 sigma of a node's DC, V"),
        Check("area", result.area, AREA_LIMIT, "max", "estimate, um2"),
    ]
    for name, (drive, where) in sorted(gate_drive.items()):
        found.append(Check(f"gate_drive_{name}", drive, GATE_DRIVE_UT, "min", f"|Vgs|/Ut, {where}"))
    return found


def report(result):
    """The sizing as the dry run prints it."""
    s = result.sizes
    lines = [
        f"f0 = {result.f0:g} Hz, C = {result.c * 1e12:g} pF, Q bias = {result.qbias * 1e9:g} nA, "
        f"reference = {result.iref * 1e9:g} nA",
        f"g = {result.g * 1e9:.4g} nS",
        f"ibias = {result.ibias * 1e9:.4g} nA (n1 = {result.n1:.4g})",
        f"Q tail = {result.tail3 * 1e9:.4g} nA (n3 = {result.n3:.4g})",
        f"Q ideal = {result.q_ideal:.4g}, Q with losses = {result.q:.4g}, f0 with losses = {result.f0_losses:.5g} Hz",
        f"loop excess phase at f0 = {result.lag:.4g} rad",
        "node conductance over g: " + ", ".join(f"{k} {v / result.g:.3e}" for k, v in result.conductance.items()),
        f"sigma(f0)/f0 = {result.sigma_f0 * 100:.3g} %, node DC sigma = {result.node_offset * 1e3:.3g} mV",
        f"area estimate = {result.area:.0f} um2, supply estimate = {result.supply * 1e9:.4g} nA",
        f"area: transistor tiles packed {result.area_parts.transistors:.0f} um2, MIM array over them "
        f"{result.area_parts.mim:.0f} um2; the servo's transistor tiles outline {result.area_parts.servo:.0f} um2 "
        f"and its capacitor's {result.area_parts.servo_units} MOS units {result.area_parts.servo_capacitor:.0f} um2",
        "supply by branch: " + ", ".join(f"{name.replace('_', ' ')} {value * 1e9:.4g} nA"
                                         for name, value in result.supply_parts.items()),
        "devices:",
    ]
    for name in ("diode", "tail", "tail_cascode", "pair", "cascode", "load", "q_load", "load_cascode", "load_diode",
                 "translinear", "q_diode"):
        device = getattr(s, name)
        units = [f"{device.series} in series"] if device.series > 1 else []
        units += [f"{device.parallel} side by side"] if device.parallel > 1 else []
        units = f" ({', '.join(units)})" if units else ""
        lines.append(f"  {name}: {device.dev} W = {device.w:g} um, L = {device.l:g} um{units}")
    lines.append("checks:")
    lines += [f"  {check.line()}" for check in result.checks]
    return "\n".join(lines) + "\n"


def output_gm(ib, corner="tt", temp=27.0, sizes=None, pdk_root=None, pdk=None, runner=run_ngspice):
    """The predicted transconductance of one output of a pair whose tail is 2 ib, and the n it
    rests on: ib/(2 n Ut) times the tail copy's gain and the output cascode's share, from an
    operating point at the corner.

    The input device's drain moves with its current by 1/(gm + gmbs) of the cascode, so its gds
    takes the share gds/(gm + gmbs + gds) of the signal.
    """
    sizes = sizes or Sizes()
    current = parse_quantity(ib, "--ib", "A", prefixed=True)
    try:
        header = model_header(corner, pdk_root, pdk)
    except ValueError as error:
        raise BadInput("--pdk-root", str(error)) from None
    ut = thermal_voltage(temp)
    point = operating_point(sizes, {"main": current, "q": current, "ibias": current}, header, temp, runner)
    n = point["pmain_id"] / (point["pmain_gm"] * ut)
    copy = point["tail_i"] / (2 * current)
    cascode = point["cmain_gm"] + point["cmain_gmbs"]
    share = cascode / (cascode + point["pmain_gds"])
    return copy * share * 2 * current / (4 * n * ut), n
