# DC servo of the biquad

import math
from dataclasses import dataclass

from ..errors import BadInput
from ..inputs import BIAS_RANGE, parse_quantity
from ..netlist import fmt, header
from ..pdk.sky130 import DEVICES, MIM_DENSITY
from ..tile.base import check_name

NFET = DEVICES["nfet_01v8_lvt"]["model"]
PFET = DEVICES["pfet_01v8_lvt"]["model"]
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Unit sizes, um
# Every bias copy is a whole number of identical units, because a copy of another width
# misses its ratio: a 4.2/16 um copy of an 8/16 um diode carried 18 % less than its share.
BIAS_UNIT = (1, 16)
DIODE_UNITS = 8
SHARE_STEP = 16
PAIR = (4, 16)
CASCODE = (1, 20)
CHAIN = (0.42, 20)
LOAD = (3, 20)
LOAD_UNITS = 8
OUTPUT_REFERENCE_UNITS = 4
REFERENCE_UNITS = 8
INTEGRAL_LOAD_UNITS = 16
CAPACITOR = (10, 10)
OUTPUT_PAIR_UNITS = 4

# Floors: ten times the greatest off-current over the corners at 85 C, from
# benches/servo/run_servo.py; the output load is held to the floor of the shorter reference
FLOORS = {
    "bias_unit": 31.5e-12,
    "pair": 83.8e-12,
    "cascode": 26.7e-12,
    "integral_reference": 139e-12,
    "integral_load": 80e-12,
    "output_load": 891e-12,
}


@dataclass(frozen=True)
class Point:
    """A servo point: gi and gp as shares of g, the output limit as a share of ibias, and Cs.

    Each share must be a whole number of sixteenths. The output stage is a plain pair, so its
    go is the limit's share of g.
    """
    integral: float = 1 / 16
    proportional: float = 1 / 16
    limit: float = 1.0
    capacitance: float = 20e-12


def units(share, argument):
    """The bias units of a tail that carries twice share times ibias."""
    count = 2 * share * DIODE_UNITS
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise BadInput(argument, f"{share:g} is not a whole number of 1/{SHARE_STEP} shares")
    return round(count)


def device(name, d, g, s, b, model, width, length):
    return f"X{name} {d} {g} {s} {b} {model} w={fmt(width)} l={fmt(length)}"


def chain(name, d, g, s, b, model, width, length, count):
    """Series units with one gate, from the source up."""
    nodes = [s] + [f"{name}_{k}" for k in range(1, count)] + [d]
    return [device(f"{name}_{k}" if k else name, nodes[k + 1], g, nodes[k], b, model, width, length)
            for k in range(count)]


def copies(name, d, count):
    """Units of the bias diode's size with their gate on ib."""
    return [device(f"{name}{k + 1}", d, "ib", "vss", "vss", NFET, *BIAS_UNIT) for k in range(count)]


def check_point(point, ibias):
    for argument, value in (("--integral", point.integral), ("--proportional", point.proportional),
                            ("--limit", point.limit)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0 < value <= 2:
            raise BadInput(argument, f"{value!r} is not a share between 0 and 2")
    if not isinstance(point.capacitance, (int, float)) or not 0.5e-12 <= point.capacitance <= 100e-12:
        raise BadInput("--cs", f"{point.capacitance!r} F is outside 0.5 to 100 pF")

    # Refuse a point whose devices would carry less than their floors
    side = point.integral * ibias
    output = point.limit * ibias + point.proportional * ibias
    carried = {
        "integral pair": (side, FLOORS["pair"]),
        "integral cascode": (side, FLOORS["cascode"]),
        "integral reference": (2 * side, FLOORS["integral_reference"]),
        "integral load": (side, FLOORS["integral_load"]),
        "output pair": (point.limit * ibias / OUTPUT_PAIR_UNITS, FLOORS["pair"]),
        "proportional pair": (point.proportional * ibias, FLOORS["pair"]),
        "output load": (output, FLOORS["output_load"]),
        "bias unit": (ibias / DIODE_UNITS, FLOORS["bias_unit"]),
    }
    for part, (current, floor) in carried.items():
        if current < floor:
            raise BadInput("--ib", f"the {part} would carry {current * 1e12:.3g} pA at {ibias * 1e9:g} nA, "
                           f"under its floor of {floor * 1e12:.3g} pA")


def servo(point=None, ib="1.7n", name="servo"):
    """The servo's netlist: the integral stage onto Cs, the clamp-free output stage with its
    proportional pair into n3, and Cs as MIM units.

    Ports: vdd vss vcm n3 ib vcn vs. ib takes ibias into a diode of DIODE_UNITS units, vcn is the
    gate bias of the integral stage's nfet cascodes, and vs is the servo capacitor's node.
    """
    check_name(name)
    point = point or Point()
    ibias = parse_quantity(ib, "--ib", "A", prefixed=True)
    if not BIAS_RANGE[0] * (1 - 1e-9) <= ibias <= BIAS_RANGE[1] * (1 + 1e-9):
        raise BadInput("--ib", f"{ibias:g} A is outside {BIAS_RANGE[0]:g} to {BIAS_RANGE[1]:g} A")
    check_point(point, ibias)

    # Count the copies of the diode, each tail twice the current it sets on one side
    integral_tail = units(point.integral, "--integral")
    output_tail = units(point.limit, "--limit")
    proportional_tail = units(point.proportional, "--proportional")
    output_sink = output_tail + proportional_tail
    output_replicas = max(1, round(2 * OUTPUT_PAIR_UNITS * (point.limit + point.proportional) / point.limit))

    command = (f"bhiquad.circuits.servo(gi={point.integral:g} g, gp={point.proportional:g} g, "
               f"limit={point.limit:g} ibias, cs={point.capacitance:g}, ib={ibias:g})")
    lines = header(command)
    lines.append(f".subckt {name} vdd vss vcm n3 ib vcn vs")

    # Draw the bias diode
    lines += [device(f"diode{k + 1}", "ib", "ib", "vss", "vss", NFET, *BIAS_UNIT) for k in range(DIODE_UNITS)]

    # Draw the integral stage onto vs
    lines += copies("integral_tail", "it", integral_tail)
    lines += copies("integral_sink", "iq", integral_tail)
    lines += [device(f"integral_replica{k + 1}", "ir", "vcm", "iq", "vss", NFET, *PAIR) for k in range(2)]
    lines += chain("integral_reference", "ir", "ir", "vdd", "vdd", PFET, *CHAIN, REFERENCE_UNITS)
    lines += chain("integral_load", "vs", "ir", "vdd", "vdd", PFET, *CHAIN, INTEGRAL_LOAD_UNITS)
    lines += [device("integral_a", "ica", "n3", "it", "vss", NFET, *PAIR),
              device("integral_b", "icb", "vcm", "it", "vss", NFET, *PAIR),
              device("integral_cascode_a", "vcm", "vcn", "ica", "vss", NFET, *CASCODE),
              device("integral_cascode_b", "vs", "vcn", "icb", "vss", NFET, *CASCODE)]

    # Draw the output stage from vs and the proportional pair from n3
    lines += copies("output_tail", "ot", output_tail)
    lines += copies("proportional_tail", "pt", proportional_tail)
    lines += copies("output_sink", "oq", output_sink)
    lines += [device(f"output_replica{k + 1}", "orr", "vcm", "oq", "vss", NFET, *PAIR) for k in range(output_replicas)]
    lines += chain("output_reference", "orr", "orr", "vdd", "vdd", PFET, *LOAD, OUTPUT_REFERENCE_UNITS)
    lines += chain("output_load", "n3", "orr", "vdd", "vdd", PFET, *LOAD, LOAD_UNITS)
    for k in range(OUTPUT_PAIR_UNITS):
        lines += [device(f"output_a{k + 1}", "vcm", "vcm", "ot", "vss", NFET, *PAIR),
                  device(f"output_b{k + 1}", "n3", "vs", "ot", "vss", NFET, *PAIR)]
    lines += [device("proportional_a", "vcm", "vcm", "pt", "vss", NFET, *PAIR),
              device("proportional_b", "n3", "n3", "pt", "vss", NFET, *PAIR)]

    # Draw the servo capacitor
    count = max(1, round(point.capacitance / (MIM_DENSITY * CAPACITOR[0] * CAPACITOR[1])))
    lines += [f"Xcs{k + 1} vs vss {MIM} w={fmt(CAPACITOR[0])} l={fmt(CAPACITOR[1])}" for k in range(count)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
