# bhiquad command line

import argparse
import sys

from .errors import BadInput
from .inputs import parse_quantity


def tile_mirror(args):
    from .tile import mirror
    tile = mirror(dev=args.dev, w=args.w, l=args.l, ratio=args.ratio, pattern=args.pattern,
                  dummies=args.dummies, ring=args.ring, name=args.name,
                  pdk_root=args.pdk_root, pdk=args.pdk)
    return tile.write(args.out)


def tile_pair(args):
    from .tile import pair
    tile = pair(dev=args.dev, w=args.w, l=args.l, pattern=args.pattern, dummies=args.dummies,
                ring=args.ring, name=args.name, pdk_root=args.pdk_root, pdk=args.pdk)
    return tile.write(args.out)


def tile_caps(args):
    from .tile import caps
    tile = caps(unit=args.unit, count=args.count, centroid=args.centroid, dummies=args.dummies,
                name=args.name, pdk_root=args.pdk_root, pdk=args.pdk)
    return tile.write(args.out)


def check_ring(args):
    from .rules import ring
    status = 0

    # Go on past a bad file to report the others
    for path in args.files:
        try:
            result = ring.check(path)
        except BadInput as error:
            print(f"bhiquad: error: {error}", file=sys.stderr)
            status = 2
            continue
        print(result.line())
        if not result.passed:
            status = max(status, 1)
    return status


def build_biquad(args):
    from . import sizing
    if args.inputs != 3:
        raise BadInput("--inputs", f"{args.inputs} inputs: the biquad has exactly 3 current inputs")
    if not args.dry_run:
        raise BadInput("--dry-run", "the biquad's layout is not built yet; only the sizing (--dry-run) is")
    try:
        result = sizing.size(f0=args.f0, c=args.c, qbias=args.qbias, iref=args.iref,
                             pdk_root=args.pdk_root, pdk=args.pdk, refuse=False)
    except sizing.SizingError as error:
        raise BadInput("sizing", str(error)) from None

    # Print the figures before refusing, so a failed check can be read beside them
    print(sizing.report(result), end="", flush=True)
    if result.failed:
        first = result.failed[0]
        raise BadInput(first.name, first.line(named=False))
    return []


def build_mo_ota(args):
    from .circuits import mo_ota
    block = mo_ota(outputs=args.outputs, ib=args.ib, name=args.name, pdk_root=args.pdk_root, pdk=args.pdk)
    return block.write(args.out)


def write_netlist(text, out, stem):
    """Write STEM.spice into the folder out through a temporary name; return its path."""
    import os
    from pathlib import Path
    from .tile.base import make_folder, remove
    folder = Path(out)
    path = folder / f"{stem}.spice"
    if folder.exists() and not folder.is_dir():
        raise BadInput("--out", f"{out} exists and is not a folder")
    if path.exists() and not path.is_file():
        raise BadInput("--out", f"{path} exists and is not a file")
    made = make_folder(folder)
    temporary = folder / f".{path.name}.{os.getpid()}.part"
    try:
        temporary.write_text(text)
        temporary.replace(path)
    except OSError as error:
        remove([temporary], made)
        raise BadInput("--out", f"the netlist can't be written into {out} ({error.strerror or error})") from None
    return [path]


def build_servo(args):
    from .circuits.servo import servo
    capacitance = parse_quantity(args.cs, "--cs", "F", prefixed=True)
    text = servo(capacitance=capacitance, ib=args.ib, name=args.name)
    return write_netlist(text, args.out, args.name)


def output_options(command, name=None):
    """The cell name, output folder and kit options that every drawing command takes."""
    if name is not None:
        command.add_argument("--name", default=name, help="cell and file name")
    command.add_argument("--out", default=".", help="output folder")
    command.add_argument("--pdk", default=None, help="kit name (default $PDK, else sky130A)")
    command.add_argument("--pdk-root", default=None, help="kit folder (default $PDK_ROOT)")


def parser():
    top = argparse.ArgumentParser(prog="bhiquad", description="Matched analog tiles and blocks on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)

    tile = commands.add_parser("tile", help="draw a matched tile")
    kinds = tile.add_subparsers(dest="kind", required=True)
    mirror = kinds.add_parser("mirror", help="current mirror: A is the diode, B, C ... the outputs")
    mirror.add_argument("--dev", default="nfet_01v8_lvt", help="nfet_01v8_lvt or pfet_01v8_lvt")
    mirror.add_argument("--w", type=float, default=2.0, help="reference device width, um")
    mirror.add_argument("--l", type=float, default=2.0, help="channel length, um (1 to 20)")
    shape = mirror.add_mutually_exclusive_group()
    shape.add_argument("--ratio", default="1:1", help="device ratio, e.g. 1:1:1:1")
    shape.add_argument("--pattern", help="one common-centroid row, e.g. ABBA")
    mirror.add_argument("--dummies", type=int, default=1, help="dummy columns at each end")
    mirror.add_argument("--ring", help="guard ring: psub (nfet) or nwell (pfet)")
    output_options(mirror, "mirror")
    mirror.set_defaults(run=tile_mirror)

    pair = kinds.add_parser("pair", help="differential pair: A and B share the source")
    pair.add_argument("--dev", default="nfet_01v8_lvt", help="nfet_01v8_lvt or pfet_01v8_lvt")
    pair.add_argument("--w", type=float, default=4.0, help="width of each device, um")
    pair.add_argument("--l", type=float, default=2.0, help="channel length, um (1 to 20)")
    pair.add_argument("--pattern", default="ABBA/BAAB", help="common-centroid rows, e.g. ABBA/BAAB")
    pair.add_argument("--dummies", type=int, default=1, help="dummy rows and columns at each side")
    pair.add_argument("--ring", help="guard ring: psub (nfet) or nwell (pfet)")
    output_options(pair, "pair")
    pair.set_defaults(run=tile_pair)

    caps = kinds.add_parser("caps", help="grounded MIM capacitors: A, B ... are c1, c2 ..., bottom plates on vss")
    caps.add_argument("--unit", default="cap_mim_m3_1:10x10", help="unit capacitor, kind:W x H in um")
    caps.add_argument("--count", default="8+8", help="units per capacitor, e.g. 8+8 or 4+4+8")
    caps.add_argument("--centroid", action=argparse.BooleanOptionalAction, default=True,
                      help="give every capacitor its centroid at the array centre (default)")
    caps.add_argument("--dummies", type=int, default=1, help="rings of dummy units around the array")
    output_options(caps, "caps")
    caps.set_defaults(run=tile_caps)

    build = commands.add_parser("build", help="size and build a block")
    blocks = build.add_subparsers(dest="block", required=True)
    biquad = blocks.add_parser("biquad", help="current-mode universal biquad")
    biquad.add_argument("--f0", default="5k", help="centre frequency, Hz (1k to 10k)")
    biquad.add_argument("--c", default="5p", help="integrator capacitance, F")
    biquad.add_argument("--qbias", default="20n", help="Q bias current, A")
    biquad.add_argument("--iref", default="40n", help="fixed reference of the Q transconductor, A")
    biquad.add_argument("--inputs", type=int, default=3, help="current inputs (3)")
    biquad.add_argument("--dry-run", action="store_true", help="print the sizing and build nothing")
    output_options(biquad)
    biquad.set_defaults(run=build_biquad)

    ota = blocks.add_parser("mo-ota", help="multi-output transconductor of pairs with current-source loads")
    ota.add_argument("--outputs", default="+2,-2", help="non-inverting and inverting outputs, e.g. +2,-2")
    ota.add_argument("--ib", default="20n", help="bias current into ib, A (each tail carries twice it)")
    output_options(ota, "mo_ota")
    ota.set_defaults(run=build_mo_ota)

    servo = blocks.add_parser("servo", help="DC servo of the biquad (netlist only)")
    servo.add_argument("--cs", default="600p", help="servo capacitance, F")
    servo.add_argument("--ib", default="1.7n", help="lowest ibias, A, at which the floors are checked")
    output_options(servo, "servo")
    servo.set_defaults(run=build_servo)

    check = commands.add_parser("check", help="run a layout rule of the project")
    rules = check.add_subparsers(dest="rule", required=True)
    ring = rules.add_parser("ring", help="every transistor lies inside a closed guard ring of its kind")
    ring.add_argument("files", nargs="+", metavar="FILE.gds", help="GDS files of one top cell each")
    ring.set_defaults(run=check_ring)
    return top


def main(argv=None):
    args = parser().parse_args(argv)

    # A check prints its own lines and returns its exit status
    if args.command == "check":
        return args.run(args)
    try:
        paths = args.run(args)
    except BadInput as error:
        print(f"bhiquad: error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
