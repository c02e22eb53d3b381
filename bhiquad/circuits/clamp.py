# Servo capacitor clamp

from ..tile.base import check_name
from .servo import DIODE_UNITS, NFET, PFET, UNIT, UNIT_CASCODE, chain, device

# Unit sizes, um, and chain lengths in units; the bias units are the servo's own
PAIR = (1, 20)
UPPER_CHAIN = 16
LOWER_CHAIN = 14
MIRROR = (0.42, 20, 16)
UPPER_OUTPUT = (0.42, 20, 4)
LOWER_OUTPUT = (4, 16)
TAIL_UNITS = 4
SINK_UNITS = 2

# Bias units of the servo's diode that the clamp takes, two tails and two sinks
BIAS_UNITS = 2 * (TAIL_UNITS + SINK_UNITS)

# Floors: ten times the greatest off-current over the corners at 85 C (doc/servo.md, Off-current
# floors), against the share of ibias each part carries when its side trips. Away from the
# edge a pair side, its mirror and its sink carry less by design.
# The long pair chains take the floor of the 1/160 um chain, which bounds the longer ones.
FLOORS = {
    "clamp unit": (31.5e-12, 1 / DIODE_UNITS),
    "clamp unit cascode": (26.7e-12, 1 / DIODE_UNITS),
    "clamp pair": (26.7e-12, TAIL_UNITS / DIODE_UNITS / 2),
    "clamp pair chain": (10.8e-12, TAIL_UNITS / DIODE_UNITS / 2),
    "clamp mirror": (80e-12, TAIL_UNITS / DIODE_UNITS / 2),
}


def units(name, drain, count):
    """Bias units on ib, each from its own middle node under a cascode on vct."""
    lines = []
    for k in range(count):
        middle = f"{name}{k + 1}_middle"
        lines += [device(f"{name}{k + 1}", middle, "ib", "vss", "vss", NFET, *UNIT),
                  device(f"{name}{k + 1}_cascode", drain, "vct", middle, "vss", NFET, *UNIT_CASCODE)]
    return lines


def mirror(name, diode, copy):
    width, length, series = MIRROR
    return (chain(f"{name}_diode", diode, diode, "vdd", "vdd", PFET, width, length, series)
            + chain(f"{name}_copy", copy, diode, "vdd", "vdd", PFET, width, length, series))


def clamp_lines(prefix="clamp"):
    """Netlist lines of the clamp on vs, on the nodes vdd vss vcm vs ib vct and its own.

    Each edge is a comparator: a pair of unequal length against vcm, a pfet mirror and a sink of
    half its tail, whose switch node drives an nfet onto vs. The pair trips n Ut ln(chain) from
    VCM, where the short device of the pair and the long chain carry equal currents.
    """
    check_name(prefix)
    upper, lower = f"{prefix}_upper", f"{prefix}_lower"
    lines = []

    # Draw the upper edge, which sinks from vs once vs rises past it
    lines += units(f"{upper}_tail", f"{upper}_common", TAIL_UNITS)
    lines += chain(f"{upper}_sense", f"{upper}_mirror", "vs", f"{upper}_common", "vss", NFET, *PAIR, UPPER_CHAIN)
    lines.append(device(f"{upper}_reference", "vdd", "vcm", f"{upper}_common", "vss", NFET, *PAIR))
    lines += mirror(upper, f"{upper}_mirror", f"{upper}_switch")
    lines += units(f"{upper}_sink", f"{upper}_switch", SINK_UNITS)
    lines += chain(f"{upper}_output", "vs", f"{upper}_switch", "vss", "vss", NFET, *UPPER_OUTPUT)

    # Draw the lower edge, which sources into vs once vs falls past it
    # Its output is a follower from vdd, so at rest its gate sits far below vs and only its
    # source diffusion touches vs.
    lines += units(f"{lower}_tail", f"{lower}_common", TAIL_UNITS)
    lines.append(device(f"{lower}_sense", "vdd", "vs", f"{lower}_common", "vss", NFET, *PAIR))
    lines += chain(f"{lower}_reference", f"{lower}_mirror", "vcm", f"{lower}_common", "vss", NFET, *PAIR,
                   LOWER_CHAIN)
    lines += mirror(lower, f"{lower}_mirror", f"{lower}_switch")
    lines += units(f"{lower}_sink", f"{lower}_switch", SINK_UNITS)
    lines.append(device(f"{lower}_output", "vdd", f"{lower}_switch", "vs", "vss", NFET, *LOWER_OUTPUT))
    return lines
