# DC servo of the biquad

import math

from ..errors import BadInput
from ..inputs import BIAS_RANGE, parse_quantity
from ..netlist import fmt, header
from ..pdk.sky130 import DEVICES
from ..tile.base import check_name

NFET = DEVICES["nfet_01v8_lvt"]["model"]
PFET = DEVICES["pfet_01v8_lvt"]["model"]

# Integral side: a diode of 1/16 um units at ibias, each unit under a 1/20 um cascode on vct.
# Every share of this side is a whole number of units, because a copy of another width misses
# its ratio (a 4.2/16 um copy of an 8/16 um diode carried 18 % less than its share).
UNIT = (1, 16)
UNIT_CASCODE = (1, 20)
DIODE_UNITS = 29
INTEGRAL_TAIL_UNITS = 2
PROPORTIONAL_TAIL_UNITS = 2
INTEGRAL_PAIR = (1, 20, 8)
INTEGRAL_PAIR_CHAINS = 2
INTEGRAL_MIRROR = (0.42, 20, 64)
PROPORTIONAL_PAIR = (1, 20)

# Output side: units at ibias/10 of a fifth of the bank's 4/16 um units, under cascodes of
# about a fifth of its 2/4 um ones, so they run at the bank's current density and vct serves
# both. The tail of 22 units limits the output at 1.1 ibias, because at ibias a pair reaches
# only 0.76 ibias at tanh(1).
OUTPUT_UNIT = (0.8, 16)
OUTPUT_CASCODE = (0.42, 4)
OUTPUT_DIODE_UNITS = 10
OUTPUT_TAIL_UNITS = 22
OUTPUT_SINK_UNITS = 11
OUTPUT_PAIR = (4, 16)
OUTPUT_PAIR_UNITS = 8
LOAD = (3, 20, 4)

# Servo capacitor: nfet gates on vs, channel and body on ground
CAPACITOR_UNIT = (50, 20)
CAPACITANCE = 600e-12
CAPACITANCE_RANGE = (50e-12, 2e-9)
# Least density over the corners and temperatures, at VCM - 0.1 V (benches/mos_cap.sp)
MOS_CAP_DENSITY = 6.789e-15

# Shares of g and ibias that the unit counts give. The integral stage takes both pair sides
# through its mirror, the output and proportional pairs one side each against the load.
INTEGRAL_SHARE = INTEGRAL_TAIL_UNITS / DIODE_UNITS
PROPORTIONAL_SHARE = PROPORTIONAL_TAIL_UNITS / DIODE_UNITS / 2
OUTPUT_SHARE = OUTPUT_TAIL_UNITS / OUTPUT_DIODE_UNITS / 2
LIMIT_SHARE = OUTPUT_SHARE

# Floors: ten times the greatest off-current over the corners at 85 C (doc/servo.md, Off-current
# floors), against the least current each part carries at balance, as a share of ibias
FLOORS = {
    "unit": (31.5e-12, 1 / DIODE_UNITS),
    "unit cascode": (26.7e-12, 1 / DIODE_UNITS),
    "integral pair chain": (10.8e-12, INTEGRAL_SHARE / 2 / INTEGRAL_PAIR_CHAINS),
    "integral mirror": (47.6e-12, INTEGRAL_SHARE / 2),
    "proportional pair": (26.7e-12, PROPORTIONAL_TAIL_UNITS / DIODE_UNITS / 2),
    "output unit": (26.0e-12, 1 / OUTPUT_DIODE_UNITS),
    "output cascode": (36.8e-12, 1 / OUTPUT_DIODE_UNITS),
    "output pair": (83.8e-12, OUTPUT_TAIL_UNITS / OUTPUT_DIODE_UNITS / 2 / OUTPUT_PAIR_UNITS),
    "load": (891e-12, OUTPUT_SINK_UNITS / OUTPUT_DIODE_UNITS),
}


# Currents to ground, as shares of ibias: both diodes, every tail and every sink. The output
# pair's A side and the proportional pair's A side draw their share from vcm, the rest from vdd.
SUPPLY = {
    "diode": 1.0,
    "output diode": 1.0,
    "integral tail": INTEGRAL_TAIL_UNITS / DIODE_UNITS,
    "proportional tail": PROPORTIONAL_TAIL_UNITS / DIODE_UNITS,
    "proportional sink": PROPORTIONAL_TAIL_UNITS // 2 / DIODE_UNITS,
    "output tail": OUTPUT_TAIL_UNITS / OUTPUT_DIODE_UNITS,
    "output sink": OUTPUT_SINK_UNITS / OUTPUT_DIODE_UNITS,
}


def supply_shares(clamp=True):
    """The servo's currents to ground as shares of ibias, with the clamp's units if it is drawn."""
    shares = dict(SUPPLY)
    if clamp:
        from . import clamp as clamp_module
        shares["clamp"] = clamp_module.BIAS_UNITS / DIODE_UNITS
    return shares


def device(name, d, g, s, b, model, width, length):
    return f"X{name} {d} {g} {s} {b} {model} w={fmt(width)} l={fmt(length)}"


def chain(name, d, g, s, b, model, width, length, count):
    """Series units with one gate, from the source up."""
    nodes = [s] + [f"{name}_{k}" for k in range(1, count)] + [d]
    return [device(f"{name}_{k}" if k else name, nodes[k + 1], g, nodes[k], b, model, width, length)
            for k in range(count)]


def cascoded(name, drain, gate, count, unit=UNIT, cascode=UNIT_CASCODE):
    """Units with their gate on GATE, each under its own cascode on vct into DRAIN."""
    lines = []
    for k in range(count):
        middle = f"{name}_m{k + 1}"
        lines += [device(f"{name}{k + 1}", middle, gate, "vss", "vss", NFET, *unit),
                  device(f"{name}_cascode{k + 1}", drain, "vct", middle, "vss", NFET, *cascode)]
    return lines


def check_floors(ibias, parts=FLOORS):
    for part, (floor, share) in parts.items():
        if share * ibias < floor:
            raise BadInput("--ib", f"the {part} would carry {share * ibias * 1e12:.3g} pA at "
                           f"{ibias * 1e9:g} nA, under its floor of {floor * 1e12:.3g} pA")


def capacitor_units(capacitance):
    if (not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance)
            or not CAPACITANCE_RANGE[0] <= capacitance <= CAPACITANCE_RANGE[1]):
        raise BadInput("--cs", f"{capacitance!r} F is outside {CAPACITANCE_RANGE[0] * 1e12:g} to "
                       f"{CAPACITANCE_RANGE[1] * 1e12:g} pF")
    return max(1, math.ceil(capacitance / (MOS_CAP_DENSITY * CAPACITOR_UNIT[0] * CAPACITOR_UNIT[1]) - 1e-9))


def servo(capacitance=CAPACITANCE, ib="1.7n", name="servo", clamp=True):
    """The servo's netlist: the integral stage onto vs, the output and proportional pairs into n3,
    the clamp on vs and the servo capacitor as nfet gates.

    Ports: vdd vss vcm n3 ib ibo vct vs. ib and ibo each take ibias, ib into the integral side's
    diode and ibo into the output side's, and vct is the gate line of every tail cascode. ib
    only sets the lowest bias that the floors are checked at.
    """
    check_name(name)
    ibias = parse_quantity(ib, "--ib", "A", prefixed=True)
    if not BIAS_RANGE[0] * (1 - 1e-9) <= ibias <= BIAS_RANGE[1] * (1 + 1e-9):
        raise BadInput("--ib", f"{ibias:g} A is outside {BIAS_RANGE[0]:g} to {BIAS_RANGE[1]:g} A")
    count = capacitor_units(capacitance)
    parts = dict(FLOORS)
    if clamp:
        from . import clamp as clamp_module
        parts.update(clamp_module.FLOORS)
    check_floors(ibias, parts)

    command = f"bhiquad.circuits.servo(cs={capacitance:g}, ib={ibias:g}, clamp={clamp})"
    lines = header(command)
    lines.append(f".subckt {name} vdd vss vcm n3 ib ibo vct vs")

    # Draw the integral side's diode, ib entering at its cascodes' drains
    lines += cascoded("diode", "ib", "ib", DIODE_UNITS)

    # Draw the integral stage: both pair sides into vs through the pfet mirror
    lines += cascoded("integral_tail", "it", "ib", INTEGRAL_TAIL_UNITS)
    width, length, series = INTEGRAL_PAIR
    for k in range(INTEGRAL_PAIR_CHAINS):
        lines += chain(f"integral_a{k + 1}", "im", "n3", "it", "vss", NFET, width, length, series)
        lines += chain(f"integral_b{k + 1}", "vs", "vcm", "it", "vss", NFET, width, length, series)
    width, length, series = INTEGRAL_MIRROR
    lines += chain("integral_mirror", "im", "im", "vdd", "vdd", PFET, width, length, series)
    lines += chain("integral_copy", "vs", "im", "vdd", "vdd", PFET, width, length, series)

    # Draw the output side's diode, tail and load reference sink
    lines += cascoded("output_diode", "ibo", "ibo", OUTPUT_DIODE_UNITS, OUTPUT_UNIT, OUTPUT_CASCODE)
    lines += cascoded("output_tail", "ot", "ibo", OUTPUT_TAIL_UNITS, OUTPUT_UNIT, OUTPUT_CASCODE)
    lines += cascoded("output_sink", "lr", "ibo", OUTPUT_SINK_UNITS, OUTPUT_UNIT, OUTPUT_CASCODE)

    # Draw the output pair from vs; the A sides drain to vcm
    for k in range(OUTPUT_PAIR_UNITS):
        lines += [device(f"output_a{k + 1}", "vcm", "vcm", "ot", "vss", NFET, *OUTPUT_PAIR),
                  device(f"output_b{k + 1}", "n3", "vs", "ot", "vss", NFET, *OUTPUT_PAIR)]

    # Draw the proportional pair from n3; its sink share joins the load reference
    lines += cascoded("proportional_tail", "pt", "ib", PROPORTIONAL_TAIL_UNITS)
    lines += cascoded("proportional_sink", "lr", "ib", PROPORTIONAL_TAIL_UNITS // 2)
    lines += [device("proportional_a", "vcm", "vcm", "pt", "vss", NFET, *PROPORTIONAL_PAIR),
              device("proportional_b", "n3", "n3", "pt", "vss", NFET, *PROPORTIONAL_PAIR)]

    # Draw the load and its reference
    width, length, series = LOAD
    lines += chain("load_reference", "lr", "lr", "vdd", "vdd", PFET, width, length, series)
    lines += chain("load", "n3", "lr", "vdd", "vdd", PFET, width, length, series)

    # Draw the clamp
    if clamp:
        from . import clamp as clamp_module
        lines += clamp_module.clamp_lines("clamp")

    # Draw the servo capacitor
    lines += [device(f"cs{k + 1}", "vss", "vs", "vss", "vss", NFET, *CAPACITOR_UNIT) for k in range(count)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
