# Multi-output transconductor of Change 1

import re

from ..errors import BadInput
from ..inputs import BIAS_RANGE, parse_quantity
from ..sizing import Sizes
from ..tile import array, pair
from ..tile.base import check_kit, check_name
from ..tile.route import assemble

# The load tile's pattern letters name 52 units, so it holds 13 chains of four series units,
# which are the reference and two loads for each of six pairs
MAX_OUTPUTS = 6
DUMMIES = 1


def parse_outputs(text):
    """Turn '+2,-2' into (2, 2): counts of non-inverting and inverting outputs."""
    if not isinstance(text, str) or not re.fullmatch(r"\s*[+-]\d+\s*(,\s*[+-]\d+\s*)?", text):
        raise BadInput("--outputs", f"{text!r} is not an output list such as +2,-2, +1 or +3,-0")
    terms = [term.strip() for term in text.split(",")]
    signs = [term[0] for term in terms]
    if len(set(signs)) != len(signs):
        raise BadInput("--outputs", f"{text!r} gives the {'non-inverting' if signs[0] == '+' else 'inverting'} "
                       "outputs twice")
    counts = {sign: int(term[1:]) for sign, term in zip(signs, terms)}
    plus, minus = counts.get("+", 0), counts.get("-", 0)
    if plus + minus == 0:
        raise BadInput("--outputs", f"{text!r} has no output")
    if max(plus, minus) > MAX_OUTPUTS:
        raise BadInput("--outputs", f"{text!r} has more than {MAX_OUTPUTS} outputs of one sense")
    return plus, minus


def mirrored(half):
    return half + half[::-1]


def bias_row(pairs):
    """One row of the bias tile and of the tail cascodes: diode, tails, sink, tails reversed."""
    tails = [chr(ord("B") + k) for k in range(pairs)]
    sink = chr(ord("B") + pairs)
    first = "A" + "".join(tails) + sink + "".join(reversed(tails))
    return tails, sink, [f".{first}.", f".{first[::-1]}."]


def bias_tile(sizes, pairs, name, **kit):
    """The shared nfet diode, the tails at twice its current, and a sink at its current for the
    load reference; all at half the diode's width, each drain under its own cascode.

    Two rows, the second the first turned end for end, so every device's centroid is the
    array's centre; the dummies are columns only.
    """
    tails, sink, rows = bias_row(pairs)
    nets = {"A": {"d": "z", "g": "ib", "s": "vss"}, sink: {"d": "q1", "g": "ib", "s": "vss"}}
    nets.update({letter: {"d": f"t{k + 1}", "g": "ib", "s": "vss"} for k, letter in enumerate(tails)})
    ports = ["vss", "ib", "z", *[f"t{k + 1}" for k in range(pairs)], "q1"]
    unit = sizes.diode
    return array(dev=unit.dev, w=unit.w / 2, l=unit.l, rows=rows, nets=nets, ports=ports,
                 name=name, dummies=0, **kit)


def tail_cascode_tile(sizes, pairs, name, **kit):
    """A cascode on vct above the diode, each tail and the sink, placed as the bias tile places
    the devices below them.

    The diode's gate is taken from its cascode's drain, so the diode, the tails and the sink keep
    one drain voltage set by vct, and the diode's cascode needs no more room than the diode's own
    gate voltage leaves it.
    """
    tails, sink, rows = bias_row(pairs)
    nets = {"A": {"d": "ib", "g": "vct", "s": "z"}, sink: {"d": "q2", "g": "vct", "s": "q1"}}
    nets.update({letter: {"d": f"s{k + 1}", "g": "vct", "s": f"t{k + 1}"} for k, letter in enumerate(tails)})
    ports = ["vss", "vct", "ib", "z", *[f"s{k + 1}" for k in range(pairs)], *[f"t{k + 1}" for k in range(pairs)],
             "q1", "q2"]
    unit = sizes.tail_cascode
    return array(dev=unit.dev, w=unit.w / 2, l=unit.l, rows=rows, nets=nets, ports=ports,
                 name=name, dummies=0, **kit)


def output_nets(pairs, plus, minus):
    """Each pair's inverting (A-side) and non-inverting (B-side) output net; unused ones go to VCM."""
    return [(f"outn{k + 1}" if k < minus else "vcm", f"outp{k + 1}" if k < plus else "vcm") for k in range(pairs)]


def cascode_tile(sizes, outputs, polarity, name, **kit):
    """One cascode per pair drain, and the reference branch's cascode, on one bias line."""
    count = 2 * len(outputs) + 1
    letters = [chr(ord("A") + k) for k in range(count)]
    nets = {}
    for k, (inverting, noninverting) in enumerate(outputs):
        lower = ("da", "db") if polarity == "n" else ("la", "lb")
        nets[letters[2 * k]] = {"d": inverting, "g": "vcn" if polarity == "n" else "vcp", "s": f"{lower[0]}{k + 1}"}
        nets[letters[2 * k + 1]] = {"d": noninverting, "g": "vcn" if polarity == "n" else "vcp",
                                    "s": f"{lower[1]}{k + 1}"}
    if polarity == "n":
        nets[letters[-1]] = {"d": "x", "g": "vcn", "s": "q2"}
    else:
        nets[letters[-1]] = {"d": "x", "g": "vcp", "s": "w"}
    rail = "vss" if polarity == "n" else "vdd"
    ports = [rail] + sorted({net for terminals in nets.values() for net in terminals.values()} - {rail},
                            key=port_order)
    unit = sizes.cascode if polarity == "n" else sizes.load_cascode
    return array(dev=unit.dev, w=unit.w / 2, l=unit.l, rows=mirrored("".join(letters)), nets=nets, ports=ports,
                 name=name, dummies=DUMMIES, **kit)


def load_tile(sizes, pairs, name, **kit):
    """The pfet loads and their reference, each a chain of series units of the load's width,
    one row per position in the chain.

    The rows alternate in order and reversed order, so every device's chain has its centroid at
    the array's centre; each chain is one centroid group, and the dummies are columns only.
    """
    load = sizes.load
    devices = ["ref"] + [f"{side}{k + 1}" for k in range(pairs) for side in ("la", "lb")]
    symbols = [chr(ord("A") + k) for k in range(26)] + [chr(ord("a") + k) for k in range(26)]
    if len(devices) * load.series > len(symbols):
        most = (len(symbols) // load.series - 1) // 2
        raise BadInput("--outputs", f"{pairs} pairs need more load units than one tile holds, which is "
                       f"{most} pairs with chains of {load.series}")
    nets = {}
    groups = {}
    rows = []
    for position in range(load.series):
        row = []
        for index, device in enumerate(devices):
            letter = symbols[position * len(devices) + index]
            top = "w" if device == "ref" else device
            source = "vdd" if position == 0 else f"{device}_{position}"
            drain = top if position == load.series - 1 else f"{device}_{position + 1}"
            nets[letter] = {"d": drain, "g": "x", "s": source}
            groups.setdefault(device, []).append(letter)
            row.append(letter)
        row = "".join(row) if position % 2 == 0 else "".join(reversed(row))
        rows.append(f".{row}.")
    ports = ["vdd", "x", "w"] + [f"{side}{k + 1}" for k in range(pairs) for side in ("la", "lb")]
    return array(dev=load.dev, w=load.w, l=load.l, rows=rows, nets=nets, ports=ports, name=name,
                 dummies=0, groups=groups, **kit)


def block_ports(plus, minus):
    """The bank's ports; vcm is one only where an unused drain needs it."""
    ports = ["vdd", "vss"] + (["vcm"] if plus != minus else []) + ["vcn", "vcp", "vct", "ib", "inp", "inn"]
    return ports + [f"outp{k + 1}" for k in range(plus)] + [f"outn{k + 1}" for k in range(minus)]


def port_order(net):
    """A stable order for inner ports: letters first, then the numbers in them."""
    match = re.fullmatch(r"([A-Za-z_]+?)(\d*)", net)
    return (match.group(1), int(match.group(2) or 0)) if match else (net, 0)


def bank_parts(plus, minus, sizes, name, **kit):
    """The bank's tiles with their connections, in the order route.assemble stacks them, and its ports."""
    pairs = max(plus, minus)
    outputs_of = output_nets(pairs, plus, minus)
    parts = []
    tile = bias_tile(sizes, pairs, f"{name}_bias", **kit)
    parts.append((tile, {port: port for port in tile.plan.ports}))
    tile = tail_cascode_tile(sizes, pairs, f"{name}_tcascode", **kit)
    parts.append((tile, {port: port for port in tile.plan.ports}))
    device = sizes.pair
    for k in range(pairs):
        tile = pair(dev=device.dev, w=device.w, l=device.l, pattern="ABBA/BAAB", dummies=DUMMIES,
                    name=f"{name}_pair{k + 1}", **kit)
        parts.append((tile, {"vss": "vss", "s": f"s{k + 1}", "ga": "inp", "gb": "inn",
                             "da": f"da{k + 1}", "db": f"db{k + 1}"}))
    tile = cascode_tile(sizes, outputs_of, "n", f"{name}_ncascode", **kit)
    parts.append((tile, {port: port for port in tile.plan.ports}))
    tile = cascode_tile(sizes, outputs_of, "p", f"{name}_pcascode", **kit)
    parts.append((tile, {port: port for port in tile.plan.ports}))
    tile = load_tile(sizes, pairs, f"{name}_loads", **kit)
    parts.append((tile, {port: port for port in tile.plan.ports}))
    return parts, block_ports(plus, minus)


def mo_ota(outputs="+2,-2", ib="20n", name="mo_ota", sizes=None, pdk_root=None, pdk=None):
    """Plan the transconductor bank: one pair per output pair, drains through cascodes to the
    outputs, cascoded pfet loads of half the tail, all tails and the load reference on one
    shared nfet diode fed by ib, and every tail under a cascode on vct."""
    check_kit(pdk_root, pdk)
    check_name(name)
    plus, minus = parse_outputs(outputs)
    current = parse_quantity(ib, "--ib", "A", prefixed=True)
    if not BIAS_RANGE[0] * (1 - 1e-9) <= current <= BIAS_RANGE[1] * (1 + 1e-9):
        raise BadInput("--ib", f"{current:g} A is outside {BIAS_RANGE[0]:g} to {BIAS_RANGE[1]:g} A")
    parts, ports = bank_parts(plus, minus, sizes or Sizes(), name, pdk_root=pdk_root, pdk=pdk)
    command = f"bhiquad build mo-ota --outputs {outputs} --ib {ib} --name {name}"
    return assemble(name, parts, ports, command)
