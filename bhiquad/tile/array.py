# Matched array of arbitrary devices

import re

from ..errors import BadInput
from ..pdk.sky130 import DEVICES
from .base import RING_OF, Tile, check_device, check_dummies, check_kit, check_name
from .grid import TERMINALS, place
from .pattern import ARRAY_LETTERS, MAX_UNITS, add_dummies, parse_pattern, unit_counts

RAILS = {"n": "vss", "p": "vdd"}
MAX_ROWS = 16
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# The shared checks name command-line options; this call names its own arguments
ARGUMENTS = {"--dev": "dev", "--w": "w", "--l": "l", "--ring": "ring", "--dummies": "dummies",
             "--name": "name", "--pdk": "pdk", "--pdk-root": "pdk_root", "--pattern": "rows"}


def renamed(check, *args, **kwargs):
    """Run a shared check and name this call's argument in its refusal."""
    try:
        return check(*args, **kwargs)
    except BadInput as error:
        message = str(error)[len(error.argument) + 2:]
        raise BadInput(ARGUMENTS.get(error.argument, error.argument), message) from None


def pattern_text(rows):
    """The pattern as one 'ABBA/BAAB' string, from that string or from a list of rows."""
    if not isinstance(rows, (list, tuple)):
        return rows
    if not rows or not all(isinstance(row, str) for row in rows):
        raise BadInput("rows", f"{rows!r} is not a list of row strings")
    if any("/" in row for row in rows):
        raise BadInput("rows", "a row of the list holds '/'; give either one pattern string or a list of rows")
    return "/".join(rows)


def check_net(argument, net, where):
    if not isinstance(net, str) or not NET_NAME.fullmatch(net):
        raise BadInput(argument, f"{net!r} ({where}) is not a net name (letters, digits and _, not starting "
                       "with a digit)")


def check_nets(nets, letters):
    """Every placed letter needs exactly a d, g and s net, and every letter of the map needs units."""
    if not isinstance(nets, dict):
        raise BadInput("nets", f"{nets!r} is not a map of letters to their d, g and s nets")
    missing = [letter for letter in letters if letter not in nets]
    if missing:
        raise BadInput("nets", f"letter {missing[0]} is placed but has no nets")
    for letter, terminals in nets.items():
        if letter not in letters:
            raise BadInput("nets", f"letter {letter!r} has no units in rows")
        if not isinstance(terminals, dict) or sorted(terminals) != sorted(TERMINALS):
            raise BadInput("nets", f"letter {letter} needs exactly a d, g and s net, not {terminals!r}")
        for terminal in TERMINALS:
            check_net("nets", terminals[terminal], f"{terminal} of {letter}")


def check_ports(ports, rail, nets):
    """The rail comes first, every port is a net of some unit, and no name repeats."""
    if not isinstance(ports, (list, tuple)) or not ports:
        raise BadInput("ports", f"{ports!r} is not a list of port names")
    for port in ports:
        check_net("ports", port, "a port")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise BadInput("ports", f"{repeated[0]} is listed more than once")
    if rail not in ports:
        raise BadInput("ports", f"the rail {rail} is missing; it carries the body, the dummies and the ring")
    if ports[0] != rail:
        raise BadInput("ports", f"the rail {rail} must be the first port, not {ports[0]}")
    used = {net for terminals in nets.values() for net in terminals.values()}
    unused = [port for port in ports[1:] if port not in used]
    if unused:
        raise BadInput("ports", f"port {unused[0]} is not a net of any unit")

    # SPICE folds case, so nets that differ only in case would be merged there and not in the layout
    spelled = {}
    for net in [*ports, *sorted(used)]:
        other = spelled.setdefault(net.lower(), net)
        if other != net:
            raise BadInput("nets", f"{other} and {net} differ only in case")


def check_groups(groups, letters):
    """Complete the groups: a letter named in no group is its own group."""
    if groups is None:
        return {letter: letter for letter in letters}
    if not isinstance(groups, dict) or not groups:
        raise BadInput("groups", f"{groups!r} is not a map of group names to letters")
    members = {}
    owner = {}
    for group, chosen in groups.items():
        if not isinstance(group, str) or not group:
            raise BadInput("groups", f"{group!r} is not a group name")
        if not isinstance(chosen, (str, list, tuple)) or not chosen:
            raise BadInput("groups", f"group {group} has no letters")
        for letter in chosen:
            if letter not in letters:
                raise BadInput("groups", f"group {group} holds {letter!r}, which is not placed")
            if letter in owner:
                raise BadInput("groups", f"letter {letter} is in group {owner[letter]} and in group {group}")
            owner[letter] = group
        members[group] = "".join(chosen)
    for letter in letters:
        if letter in owner:
            continue
        if letter in members:
            raise BadInput("groups", f"group {letter} takes the name of letter {letter}, which is in no group")
        members[letter] = letter
    return members


def array(dev, w, l, rows, nets, ports, name, dummies=1, ring=None, groups=None, pdk_root=None, pdk=None):
    """Plan an array of units of W x L um whose letters carry their own drain, gate and source nets.

    rows is a pattern such as 'ABBA/BAAB' or a list of rows, with letters A to Z and a to z.
    groups maps a device to the letters of its units (units in series, say), and the centroids
    must coincide per group. ports starts with the rail, which is also the body, the ring's
    net and the net of every dummy.
    """
    renamed(check_kit, pdk_root, pdk)
    renamed(check_name, name)
    polarity = DEVICES[dev]["polarity"] if dev in DEVICES else None
    ring = ring or RING_OF.get(polarity)
    renamed(check_device, dev, w, l, w, ring)
    renamed(check_dummies, dummies)
    rail = RAILS[polarity]

    # Pattern, nets, ports and groups
    core = renamed(parse_pattern, pattern_text(rows), letters=ARRAY_LETTERS, in_order=False)
    if len(core) > MAX_ROWS or len(core[0]) > MAX_UNITS:
        raise BadInput("rows", f"more than {MAX_ROWS} rows or {MAX_UNITS} units in a row")
    letters = sorted(unit_counts(core))
    check_nets(nets, letters)
    check_ports(ports, rail, nets)
    members = check_groups(groups, letters)

    # Place, with the centroid check per group
    plan = renamed(place, name, dev, w, l, add_dummies(core, dummies), nets, rail, list(ports), ring,
                   groups=members)

    listed = "" if groups is None else " groups=" + ",".join(f"{group}:{members[group]}" for group in groups)
    command = (f"bhiquad.tile.array dev={dev} w={w:g} l={l:g} rows={'/'.join(core)}{listed} "
               f"dummies={dummies} ring={ring} name={name}")
    uses = {rail: "POWER" if rail == "vdd" else "GROUND"}
    return Tile(plan, command, uses)
