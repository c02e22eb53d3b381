# Mirror netlist and LEF

import re
import subprocess
import sys

import pytest

from conftest import DUMMY_COUNTS, EXACT, RATIOS, ROOT, built, cli_env, read_gds, x_lines

MODELS = {"pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt", "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt"}
RAILS = {"pfet_01v8_lvt": "vdd", "nfet_01v8_lvt": "vss"}


def subckt_line(deck):
    lines = [line for line in deck.splitlines() if line.lower().startswith(".subckt")]
    assert len(lines) == 1, deck
    return lines[0].split()


# Netlist

@pytest.mark.parametrize("dummies", DUMMY_COUNTS)
@pytest.mark.parametrize("ratio", RATIOS)
def test_one_line_per_unit(ratio, dummies):
    tile = built(ratio=ratio, dummies=dummies, ring="nwell")
    terms = [int(term) for term in ratio.split(":")]
    lines = x_lines(tile.spice())
    assert len(lines) == 2 * sum(terms) + 2 * dummies
    assert len(lines) == len(tile.plan.units)
    assert sorted(line["name"] for line in lines) == sorted(unit.name for unit in tile.plan.units)
    assert len({line["name"] for line in lines}) == len(lines)

    # Count the units of every output
    drains = [line["d"] for line in lines]
    assert drains.count("in") == 2 * terms[0]
    for index, term in enumerate(terms[1:], start=1):
        assert drains.count(f"out{index}") == 2 * term
    assert drains.count("vdd") == 2 * dummies


@pytest.mark.parametrize("dev", ["pfet_01v8_lvt", "nfet_01v8_lvt"])
@pytest.mark.parametrize("w, l", [(2, 2), (3, 1.5), (0.84, 1), (16, 20)])
def test_every_unit_is_half_the_width(dev, w, l):
    lines = x_lines(built(dev=dev, w=w, l=l, ratio="1:2").spice())
    assert lines
    for line in lines:
        assert line["w"] == pytest.approx(w / 2, abs=1e-9)
        assert line["l"] == pytest.approx(l, abs=1e-9)
        assert line["model"] == MODELS[dev]


@pytest.mark.parametrize("dev", ["pfet_01v8_lvt", "nfet_01v8_lvt"])
def test_terminals_and_dummies_on_the_rail(dev):
    rail = RAILS[dev]
    lines = x_lines(built(dev=dev, ratio="1:1:1:1", dummies=2).spice())
    dummies = [line for line in lines if line["name"].startswith("dummy")]
    assert len(dummies) == 4
    for line in dummies:
        assert (line["d"], line["g"], line["s"], line["b"]) == (rail, rail, rail, rail)

    # Check the devices: diode A, outputs B to D, gates on in
    expected = {"A": "in", "B": "out1", "C": "out2", "D": "out3"}
    for line in lines:
        if line in dummies:
            continue
        assert line["d"] == expected[line["name"][0]]
        assert (line["g"], line["s"], line["b"]) == ("in", rail, rail)


@pytest.mark.parametrize("dev, ratio, ports", [
    ("pfet_01v8_lvt", "1:1:1:1", ["vdd", "in", "out1", "out2", "out3"]),
    ("nfet_01v8_lvt", "1:1:1:1", ["vss", "in", "out1", "out2", "out3"]),
    ("pfet_01v8_lvt", "1:2", ["vdd", "in", "out1"]),
    ("nfet_01v8_lvt", "2:3", ["vss", "in", "out1"]),
])
def test_port_order(dev, ratio, ports):
    assert subckt_line(built(dev=dev, ratio=ratio, name="cell").spice()) == [".subckt", "cell", *ports]


def test_exact_deck_shape():
    deck = built(**EXACT).spice()
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert subckt_line(deck) == [".subckt", "mirror", "vdd", "in", "out1", "out2", "out3"]
    assert lines[-1] == ".ends"
    assert len(x_lines(deck)) == 10


def test_no_multiplier_anywhere():
    for ratio in RATIOS:
        for dev in MODELS:
            deck = built(dev=dev, ratio=ratio, dummies=2).spice()
            assert not re.search(r"\bm\s*=", deck, re.IGNORECASE), deck


def test_names_stable_across_dummy_counts():
    for ratio in RATIOS:
        decks = [x_lines(built(ratio=ratio, dummies=dummies, ring="nwell").spice()) for dummies in DUMMY_COUNTS]
        devices = [{line["name"]: line for line in lines if not line["name"].startswith("dummy")} for lines in decks]
        assert devices[0] == devices[1] == devices[2]
        for dummies, lines in zip(DUMMY_COUNTS, decks):
            names = sorted(line["name"] for line in lines if line["name"].startswith("dummy"))
            assert names == sorted(f"dummy{index}" for index in range(1, 2 * dummies + 1))


def test_unit_names_follow_slot_order():
    plan = built(ratio="1:2", dummies=1, ring="nwell").plan
    assert [unit.name for unit in plan.units] == ["dummy1", "A1", "B1", "B2", "B3", "B4", "A2", "dummy2"]


# LEF

def lef_pins(text):
    """PIN name -> [(layer, (x0, y0, x1, y1))] in um."""
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        layer = None
        shapes = pins.setdefault(match.group(1), [])
        for line in match.group(2).splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                shapes.append((layer, tuple(float(word) for word in words[1:5])))
    return pins


def lef_size(text):
    match = re.search(r"^\s*SIZE (\S+) BY (\S+) ;$", text, re.MULTILINE)
    assert match, "no SIZE in the LEF"
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("dev, ratio, dummies", [
    ("pfet_01v8_lvt", "1:1:1:1", 1),
    ("nfet_01v8_lvt", "1:1:1:1", 1),
    ("pfet_01v8_lvt", "1:2", 0),
    ("nfet_01v8_lvt", "2:3", 2),
])
def test_lef_matches_the_drawing(dev, ratio, dummies, tmp_path):
    tile = built(dev=dev, ratio=ratio, dummies=dummies)
    text = tile.lef()
    outline = tile.drawn.outline
    dbu = tile.drawn.layout.dbu
    assert re.search(r"^MACRO mirror$", text, re.MULTILINE)
    assert re.search(r"^\s*CLASS BLOCK ;$", text, re.MULTILINE)
    assert text.rstrip().endswith("END LIBRARY")

    # Compare SIZE with the outline and the written cell
    width, height = lef_size(text)
    assert (outline.left, outline.bottom) == (0, 0)
    assert width == pytest.approx(outline.width() * dbu, abs=1e-9)
    assert height == pytest.approx(outline.height() * dbu, abs=1e-9)
    gds, _, _ = tile.write(tmp_path)
    layout, top = read_gds(gds)
    bbox = top.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert width == pytest.approx(bbox.width() * layout.dbu, abs=1e-9)
    assert height == pytest.approx(bbox.height() * layout.dbu, abs=1e-9)

    # Check a met2 pin inside the outline for every port
    pins = lef_pins(text)
    assert sorted(pins) == sorted(tile.plan.ports)
    for port in tile.plan.ports:
        assert pins[port], f"pin {port} has no shape"
        assert any(layer == "met2" for layer, _ in pins[port])
        for layer, (x0, y0, x1, y1) in pins[port]:
            assert 0 <= x0 < x1 <= width and 0 <= y0 < y1 <= height, (port, layer, (x0, y0, x1, y1))


def pin_uses(text):
    return dict(re.findall(r"^  PIN (\S+)\n    DIRECTION \S+ ;\n    USE (\S+) ;$", text, re.MULTILINE))


def test_pin_use():
    assert pin_uses(built(**EXACT).lef()) == {
        "vdd": "POWER", "in": "SIGNAL", "out1": "SIGNAL", "out2": "SIGNAL", "out3": "SIGNAL"}
    assert pin_uses(built(dev="nfet_01v8_lvt", ratio="1:2").lef()) == {"vss": "GROUND", "in": "SIGNAL", "out1": "SIGNAL"}


def test_ports_labelled_on_met2(tmp_path):
    tile = built(**EXACT)
    gds, _, _ = tile.write(tmp_path)
    layout, top = read_gds(gds)
    labels = {}
    for shape in top.shapes(layout.layer(69, 5)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    assert sorted(labels) == sorted(tile.plan.ports)
    metal = top.shapes(layout.layer(69, 20))
    for port, point in labels.items():
        assert any(shape.bbox().contains(point) for shape in metal.each()), port


# The netlister runs without KLayout

def fresh_import(script):
    """Run script in a new interpreter that imports the project from this checkout; return its stdout."""
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=cli_env(),
                         cwd=ROOT, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.split()


def test_netlister_imports_no_klayout():
    # Load the package without its __init__, so only what bhiquad.netlist itself imports is loaded
    loaded = fresh_import(f"""
import sys, types
package = types.ModuleType("bhiquad")
package.__path__ = [{str(ROOT / "bhiquad")!r}]
sys.modules["bhiquad"] = package
import bhiquad.netlist
print(" ".join(sorted(name for name in sys.modules if name.split(".")[0] in ("bhiquad", "klayout"))))
""")
    print(loaded)
    assert "bhiquad.netlist" in loaded
    assert not [name for name in loaded if name.startswith("klayout")]
    assert "bhiquad.tile" not in loaded


def test_netlist_import_loads_no_klayout():
    assert fresh_import("import sys, bhiquad.netlist; print('klayout' in sys.modules)") == ["False"]
