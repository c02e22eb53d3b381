# Guard-ring rule and its command

import random
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from bhiquad import BadInput, cli
from bhiquad.rules import ring
from bhiquad.tile import mirror

from conftest import DIFF, POLY, ROOT, cli_env, gate_boxes, read_gds, run_cli

# SKY130 GDS numbers, kept apart from the product's own layer table
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# Added test devices, in database units
GATE_L = 150
GATE_W = 420
DIFF_BEYOND = 250
POLY_BEYOND = 130
IMPLANT_BEYOND = 125
WELL_BEYOND = 180

TILES = {
    "pfet": {"dev": "pfet_01v8_lvt", "ring": "nwell", "name": "mirror_pfet", "implant": NSDM, "label": "n+"},
    "nfet": {"dev": "nfet_01v8_lvt", "ring": "psub", "name": "mirror_nfet", "implant": PSDM, "label": "p+"},
}
SIDES = ("left", "right", "bottom", "top")
PATCH = ROOT / "tests" / "faults" / "ring_removed.patch"


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    """The two signed-off mirror tiles, built once into a tmp folder."""
    folder = tmp_path_factory.mktemp("tiles")
    paths = {}
    for kind, tile in TILES.items():
        print(f"building {tile['name']}")
        built = mirror(dev=tile["dev"], w=2, l=2, ratio="1:1:1:1", dummies=1, ring=tile["ring"], name=tile["name"])
        paths[kind] = built.write(folder)[0]
    return paths


def layer(layout, numbers):
    return layout.layer(*numbers)


def edited(source, target, change):
    """Copy a GDS with its top cell flattened and changed by change(layout, top)."""
    layout, top = read_gds(source)
    change(layout, top)
    layout.write(str(target))
    return target


def hole(layout, top, implant):
    """The hole of the tile's only closed ring of tap under the implant."""
    taps = db.Region(top.begin_shapes_rec(layer(layout, TAP))) & db.Region(top.begin_shapes_rec(layer(layout, implant)))
    holes = [polygon for polygon in taps.merged().each() if polygon.holes()]
    assert len(holes) == 1, f"{len(holes)} closed rings"
    return db.Polygon(list(holes[0].each_point_hole(0))).bbox()


def gate_beside(inner, side, offset, shift=0):
    """A gate box at the middle of one side of a hole, offset dbu inside it (negative: over its edge)."""
    middle_x = inner.center().x + shift
    middle_y = inner.center().y + shift
    if side == "left":
        x0 = inner.left + offset
        return db.Box(x0, middle_y - GATE_W // 2, x0 + GATE_L, middle_y + GATE_W // 2)
    if side == "right":
        x1 = inner.right - offset
        return db.Box(x1 - GATE_L, middle_y - GATE_W // 2, x1, middle_y + GATE_W // 2)
    if side == "bottom":
        y0 = inner.bottom + offset
        return db.Box(middle_x - GATE_L // 2, y0, middle_x + GATE_L // 2, y0 + GATE_W)
    y1 = inner.top - offset
    return db.Box(middle_x - GATE_L // 2, y1 - GATE_W, middle_x + GATE_L // 2, y1)


def add_device(layout, top, gate, kind, implant=True, well=False):
    """Draw a transistor whose gate is exactly the box: diff, poly, and optionally its implant and nwell."""
    diff = gate.enlarged(DIFF_BEYOND, 0)
    top.shapes(layer(layout, DIFF)).insert(diff)
    top.shapes(layer(layout, POLY)).insert(gate.enlarged(0, POLY_BEYOND))
    if implant:
        top.shapes(layer(layout, PSDM if kind == "pfet" else NSDM)).insert(diff.enlarged(IMPLANT_BEYOND))
    if well:
        top.shapes(layer(layout, NWELL)).insert(diff.enlarged(WELL_BEYOND))


def in_um(box):
    return tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))


def first_gate(path):
    boxes = gate_boxes(*read_gds(path))
    return min(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def clear_region(layout, top, numbers, cut):
    """Remove a box from every shape of one layer."""
    shapes = top.shapes(layer(layout, numbers))
    kept = db.Region(shapes) - db.Region(cut)
    shapes.clear()
    shapes.insert(kept)


# Clean tiles

@pytest.mark.parametrize("kind", TILES)
def test_clean_tile_passes(tiles, kind):
    result = ring.check(tiles[kind])
    print(result.line())
    assert result.passed
    assert result.devices == 10
    assert result.line() == f"ring: {TILES[kind]['name']}: 10 devices inside {TILES[kind]['label']} rings"


# A ring cut across one side

def cut_across(inner, side, width, reach=1):
    """A box across one side of the ring, from beyond its outer edge to reach dbu into the hole."""
    middle_x = inner.center().x - width // 2
    middle_y = inner.center().y - width // 2
    if side == "left":
        return db.Box(inner.left - 2000, middle_y, inner.left + reach, middle_y + width)
    if side == "right":
        return db.Box(inner.right - reach, middle_y, inner.right + 2000, middle_y + width)
    if side == "bottom":
        return db.Box(middle_x, inner.bottom - 2000, middle_x + width, inner.bottom + reach)
    return db.Box(middle_x, inner.top - reach, middle_x + width, inner.top + 2000)


@pytest.mark.parametrize("width", [1, 1000])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", TILES)
def test_cut_ring_fails(tiles, tmp_path, kind, side, width):
    def cut(layout, top):
        inner = hole(layout, top, TILES[kind]["implant"])
        clear_region(layout, top, TAP, cut_across(inner, side, width))

    path = edited(tiles[kind], tmp_path / "cut.gds", cut)
    result = ring.check(path)
    print(result.line())
    assert not result.passed
    assert result.tile == TILES[kind]["name"]
    assert result.line().startswith(f"ring: {TILES[kind]['name']}: device at (")
    assert f"outside every closed {TILES[kind]['label']} ring" in result.message
    assert result.outside == pytest.approx(in_um(first_gate(path)))


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", TILES)
def test_ring_narrowed_to_one_dbu_still_closes(tiles, tmp_path, kind, side):
    def narrow(layout, top):
        inner = hole(layout, top, TILES[kind]["implant"])
        clear_region(layout, top, TAP, cut_across(inner, side, 1000, reach=-1))

    result = ring.check(edited(tiles[kind], tmp_path / "narrow.gds", narrow))
    print(result.line())
    assert result.passed


# A device at the hole's edge: over it by 1 dbu, touching it, 1 dbu inside

@pytest.mark.parametrize("offset, passes", [(-1, False), (0, True), (1, True)], ids=["over", "touching", "inside"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", TILES)
def test_device_at_hole_edge(tiles, tmp_path, kind, side, offset, passes):
    placed = {}

    def add(layout, top):
        placed["gate"] = gate_beside(hole(layout, top, TILES[kind]["implant"]), side, offset)
        add_device(layout, top, placed["gate"], kind)

    result = ring.check(edited(tiles[kind], tmp_path / "edge.gds", add))
    print(result.line())
    assert result.devices == 11
    assert result.passed == passes
    if not passes:
        assert result.outside == pytest.approx(in_um(placed["gate"]))
        assert f"outside every closed {TILES[kind]['label']} ring" in result.message
        assert "crosses the edge" in result.message


# Devices of the wrong kind

def test_pfet_in_p_ring_fails(tiles, tmp_path):
    placed = {}

    def add(layout, top):
        inner = hole(layout, top, PSDM)
        placed["gate"] = gate_beside(inner, "top", 300)
        add_device(layout, top, placed["gate"], "pfet", well=True)

    result = ring.check(edited(tiles["nfet"], tmp_path / "wrong.gds", add))
    print(result.line())
    assert not result.passed
    assert result.outside == pytest.approx(in_um(placed["gate"]))
    assert "outside every closed n+ ring (it lies in a closed p+ ring)" in result.message


def test_nfet_in_n_ring_fails(tiles, tmp_path):
    placed = {}

    def add(layout, top):
        inner = hole(layout, top, NSDM)
        placed["gate"] = gate_beside(inner, "top", 500)
        clear_region(layout, top, NWELL, placed["gate"].enlarged(DIFF_BEYOND + 400, 400))
        add_device(layout, top, placed["gate"], "nfet")

    result = ring.check(edited(tiles["pfet"], tmp_path / "wrong.gds", add))
    print(result.line())
    assert not result.passed
    assert result.outside == pytest.approx(in_um(placed["gate"]))
    assert "outside every closed p+ ring (it lies in a closed n+ ring)" in result.message


@pytest.mark.parametrize("how", ["no implant", "half in nwell"])
def test_device_of_no_kind_fails(tiles, tmp_path, how):
    placed = {}

    def add(layout, top):
        placed["gate"] = gate_beside(hole(layout, top, PSDM), "top", 500)
        add_device(layout, top, placed["gate"], "nfet", implant=how != "no implant")
        if how == "half in nwell":
            top.shapes(layer(layout, NWELL)).insert(placed["gate"].enlarged(0, 200).moved(-GATE_L // 2, 0))

    result = ring.check(edited(tiles["nfet"], tmp_path / "none.gds", add))
    print(result.line())
    assert not result.passed
    assert result.outside == pytest.approx(in_um(placed["gate"]))
    assert "is neither a pfet" in result.message


# Two devices outside: the lowest left one is reported, whatever the drawing order

@pytest.mark.parametrize("order", ["first drawn first", "first drawn last"])
@pytest.mark.parametrize("other", ["right", "above", "right and lower"])
def test_first_device_outside_is_reported(tiles, tmp_path, other, order):
    placed = {}

    def add(layout, top):
        inner = hole(layout, top, PSDM)
        first = gate_beside(inner, "left", -1)
        second = {"right": gate_beside(inner, "right", -1),
                  "above": gate_beside(inner, "left", -1, shift=1000),
                  "right and lower": gate_beside(inner, "right", -1, shift=-1000)}[other]
        placed["first"] = first
        for gate in ([first, second] if order == "first drawn first" else [second, first]):
            add_device(layout, top, gate, "nfet")

    result = ring.check(edited(tiles["nfet"], tmp_path / "two.gds", add))
    print(result.line())
    assert not result.passed
    assert result.devices == 12
    assert result.outside == pytest.approx(in_um(placed["first"]))


# Inputs that are not one readable tile

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(BadInput, match="absent.gds: no such file"):
        ring.check(path)


def test_folder_fails(tmp_path):
    with pytest.raises(BadInput, match="is not a file"):
        ring.check(tmp_path)


def garbled(tiles, tmp_path, how):
    """Write a file that is not a readable GDS stream."""
    path = tmp_path / f"{how.replace(' ', '_')}.gds"
    if how == "random bytes":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif how == "empty file":
        path.write_bytes(b"")
    elif how == "text":
        path.write_text("this is not a layout\n")
    elif how == "header then random bytes":
        path.write_bytes(ring.GDS_START + random.Random(11).randbytes(4096))
    else:
        whole = tiles["nfet"].read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    return path


GARBLED = ["random bytes", "empty file", "text", "header then random bytes", "truncated"]


@pytest.mark.parametrize("how", GARBLED)
def test_garbled_file_fails(tiles, tmp_path, how):
    path = garbled(tiles, tmp_path, how)
    with pytest.raises(BadInput) as caught:
        ring.check(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def write_layout(path, cells):
    """Write a layout holding empty top cells of the given names."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def test_empty_cell_fails(tmp_path):
    result = ring.check(write_layout(tmp_path / "empty.gds", ["empty"]))
    print(result.line())
    assert not result.passed
    assert result.line() == "ring: empty: no transistor to check"


def test_no_cell_fails(tmp_path):
    result = ring.check(write_layout(tmp_path / "none.gds", []))
    print(result.line())
    assert not result.passed
    assert "no cell" in result.message


def test_ring_without_transistors_fails(tiles, tmp_path):
    path = edited(tiles["nfet"], tmp_path / "ring_only.gds", lambda layout, top: top.shapes(layer(layout, POLY)).clear())
    result = ring.check(path)
    print(result.line())
    assert not result.passed
    assert result.line() == "ring: mirror_nfet: no transistor to check"


def test_two_top_cells_fail(tiles, tmp_path):
    path = edited(tiles["nfet"], tmp_path / "two.gds", lambda layout, top: layout.create_cell("stray"))
    result = ring.check(path)
    print(result.line())
    assert not result.passed
    assert result.line() == "ring: two.gds: 2 top cells (mirror_nfet, stray), expected exactly one"


# Command line

def test_cli_passes(tiles):
    run = run_cli(["check", "ring", str(tiles["pfet"]), str(tiles["nfet"])])
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["ring: mirror_pfet: 10 devices inside n+ rings",
                                       "ring: mirror_nfet: 10 devices inside p+ rings"]


def cut_copy(tiles, tmp_path):
    def cut(layout, top):
        clear_region(layout, top, TAP, cut_across(hole(layout, top, PSDM), "left", 1000))

    return edited(tiles["nfet"], tmp_path / "mirror_nfet.gds", cut)


def test_cli_failing_tile_exits_1(tiles, tmp_path):
    run = run_cli(["check", "ring", str(tiles["pfet"]), str(cut_copy(tiles, tmp_path))])
    print(run.stdout)
    assert run.returncode == 1, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2
    assert lines[1].startswith("ring: mirror_nfet: device at (")
    assert lines[1].endswith("um is outside every closed p+ ring (no p+ tap of the tile closes a ring)")


@pytest.mark.parametrize("how", ["missing", *GARBLED])
def test_cli_bad_input_exits_2(tiles, tmp_path, how):
    path = tmp_path / "absent.gds" if how == "missing" else garbled(tiles, tmp_path, how)
    run = run_cli(["check", "ring", str(path)])
    print(run.stderr)
    assert run.returncode == 2
    assert run.stderr.startswith(f"bhiquad: error: {path}: ")
    assert "Traceback" not in run.stderr
    assert "ring:" not in run.stdout


def test_cli_bad_input_wins_over_a_failing_tile(tiles, tmp_path):
    missing = tmp_path / "absent.gds"
    run = run_cli(["check", "ring", str(cut_copy(tiles, tmp_path)), str(missing), str(tiles["pfet"])])
    print(run.stdout, run.stderr)
    assert run.returncode == 2
    assert str(missing) in run.stderr
    assert len(run.stdout.splitlines()) == 2


def test_cli_without_files_exits_2():
    run = run_cli(["check", "ring"])
    assert run.returncode == 2
    assert "FILE.gds" in run.stderr


def test_cli_in_process(tiles, tmp_path, capsys):
    assert cli.main(["check", "ring", str(tiles["nfet"])]) == 0
    assert cli.main(["check", "ring", str(cut_copy(tiles, tmp_path))]) == 1
    assert cli.main(["check", "ring", str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds" in capsys.readouterr().err


# Planted fault

def fault_says():
    config = tomllib.loads((ROOT / "signoff" / "tiles.toml").read_text())
    entries = [entry for entry in config.get("fault", []) if entry.get("name") == "ring_removed"]
    assert len(entries) == 1, "signoff/tiles.toml lists no fault ring_removed"
    return entries[0]["says"]


def test_patch_says_it_is_deliberate():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def copy_and_check(folder, patched):
    """Copy bhiquad/, patch it if asked, build mirror_nfet there and run the ring rule on it."""
    shutil.copytree(ROOT / "bhiquad", folder / "bhiquad", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        print(f"patching {folder}")
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=folder, check=True,
                       capture_output=True, text=True, timeout=60)
    env = cli_env(PYTHONPATH=str(folder))

    # Make sure the copy, not the project, is imported
    where = subprocess.run([sys.executable, "-c", "import bhiquad.leaf.ring as r; print(r.__file__)"], cwd=folder,
                           env=env, capture_output=True, text=True, timeout=60)
    assert where.stdout.strip() == str(folder / "bhiquad" / "leaf" / "ring.py"), where.stderr

    print(f"building mirror_nfet in {folder}")
    build = run_cli(["tile", "mirror", "--dev", "nfet_01v8_lvt", "--w", "2", "--l", "2", "--ratio", "1:1:1:1",
                     "--dummies", "1", "--ring", "psub", "--name", "mirror_nfet", "--out", "tiles"],
                    env=env, cwd=folder)
    assert build.returncode == 0, build.stderr
    return run_cli(["check", "ring", "tiles/mirror_nfet.gds"], env=env, cwd=folder)


def test_fault_ring_removed_is_caught(tmp_path):
    says = fault_says()
    clean = copy_and_check(tmp_path / "clean", patched=False)
    print(clean.stdout)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert says not in clean.stdout

    planted = copy_and_check(tmp_path / "planted", patched=True)
    print(planted.stdout)
    assert planted.returncode == 1, planted.stdout + planted.stderr
    assert says in planted.stdout
    assert planted.stdout.startswith("ring: mirror_nfet: device at (")


# A lone device in a ring of the right implant on the wrong side of the well, drawn from scratch

RING_INNER = db.Box(0, 0, 3000, 3000)
RING_WIDTH = 300


def lone_device(path, kind, ring_implant, well):
    """Write one device at the middle of a square tap ring under ring_implant.

    well is where nwell is drawn: "device" (around the device only), "ring" (an annulus under
    the ring only), "all" (over device and ring) or "none".
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lone")
    outer = RING_INNER.enlarged(RING_WIDTH, RING_WIDTH)
    ring_shape = db.Region(outer) - db.Region(RING_INNER)
    top.shapes(layer(layout, TAP)).insert(ring_shape)
    top.shapes(layer(layout, ring_implant)).insert(ring_shape.sized(IMPLANT_BEYOND))
    centre = RING_INNER.center()
    gate = db.Box(centre.x - GATE_L // 2, centre.y - GATE_W // 2, centre.x + GATE_L // 2, centre.y + GATE_W // 2)
    add_device(layout, top, gate, kind, well=well in ("device", "all"))
    if well == "ring":
        top.shapes(layer(layout, NWELL)).insert(ring_shape.sized(WELL_BEYOND))
    if well == "all":
        top.shapes(layer(layout, NWELL)).insert(outer.enlarged(WELL_BEYOND, WELL_BEYOND))
    layout.write(str(path))
    return path, in_um(gate)


@pytest.mark.parametrize("kind, ring_implant, well, passes", [
    ("pfet", NSDM, "all", True),
    ("pfet", NSDM, "device", False),
    ("nfet", PSDM, "none", True),
    ("nfet", PSDM, "ring", False),
], ids=["pfet-n+-in-nwell", "pfet-n+-outside-nwell", "nfet-p+-outside-nwell", "nfet-p+-in-nwell"])
def test_ring_on_the_wrong_side_of_the_well(tmp_path, kind, ring_implant, well, passes):
    path, gate = lone_device(tmp_path / "lone.gds", kind, ring_implant, well)
    result = ring.check(path)
    print(result.line())
    assert result.devices == 1
    assert result.passed == passes
    if not passes:
        label = "n+" if kind == "pfet" else "p+"
        side = "outside" if kind == "pfet" else "in"
        assert result.outside == pytest.approx(gate)
        assert result.message.endswith(f"outside every closed {label} ring (every {label} tap of the tile lies {side} nwell)")


def test_pfet_ring_half_outside_its_well_fails(tmp_path):
    path, gate = lone_device(tmp_path / "lone.gds", "pfet", NSDM, "all")

    # Cut the well back off the ring's left side
    layout, top = read_gds(path)
    clear_region(layout, top, NWELL, db.Box(-2000, -2000, RING_INNER.left + 100, 5000))
    layout.write(str(path))
    result = ring.check(path)
    print(result.line())
    assert not result.passed
    assert result.outside == pytest.approx(gate)
