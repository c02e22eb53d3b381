# Block assembler: placement, stubs, trunks, netlist and refusals

import re
from itertools import combinations

import klayout.db as db
import pytest

from bhiquad import BadInput
from bhiquad.pdk.sky130 import RULES, snap
from bhiquad.rules import ring
from bhiquad.tile import caps, mirror, pair
from bhiquad.tile.route import TILE_GAP, assemble

from conftest import read_gds

# SKY130 GDS numbers, kept apart from the product's own layer table
METALS = {"met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}
MET2_LABEL = (69, 5)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)

COMMAND = "pytest tests/test_route.py"
PORTS = ["vdd", "vss", "ibias", "inp", "inn", "out"]


def nfet_block():
    """nfet tail mirror into an nfet pair, pfet mirror load; out2 of the tail is left spare."""
    tail = mirror(dev="nfet_01v8_lvt", ratio="1:1:1", name="tail_n")
    inputs = pair(dev="nfet_01v8_lvt", name="input_n")
    load = mirror(dev="pfet_01v8_lvt", ratio="1:1", name="load_p")
    return [
        (tail, {"vss": "vss", "in": "ibias", "out1": "tail", "out2": "spare"}),
        (inputs, {"vss": "vss", "s": "tail", "ga": "inp", "gb": "inn", "da": "mid", "db": "out"}),
        (load, {"vdd": "vdd", "in": "mid", "out1": "out"}),
    ]


def pfet_block():
    """pfet tail mirror into a pfet pair, nfet mirror load."""
    tail = mirror(dev="pfet_01v8_lvt", ratio="1:1", name="tail_p")
    inputs = pair(dev="pfet_01v8_lvt", name="input_p")
    load = mirror(dev="nfet_01v8_lvt", ratio="1:1", name="load_n")
    return [
        (tail, {"vdd": "vdd", "in": "ibias", "out1": "tail"}),
        (inputs, {"vdd": "vdd", "s": "tail", "ga": "inp", "gb": "inn", "da": "mid", "db": "out"}),
        (load, {"vss": "vss", "in": "mid", "out1": "out"}),
    ]


BLOCKS = {"ota_n": nfet_block, "ota_p": pfet_block}


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def written(request, tmp_path_factory):
    """An assembled block and its three files, written into a fresh folder."""
    name = request.param
    print(f"assembling {name}")
    block = assemble(name, BLOCKS[name](), PORTS, COMMAND)
    folder = tmp_path_factory.mktemp(name)
    gds, spice, abstract = block.write(folder)
    return block, gds, spice, abstract


def refused(argument, parts=None, ports=None, name="blk", command=COMMAND):
    with pytest.raises(BadInput) as caught:
        assemble(name, nfet_block() if parts is None else parts, PORTS if ports is None else ports, command)
    assert caught.value.argument == argument
    assert str(caught.value).startswith(f"{argument}: ")
    return str(caught.value)


# Metal nets

def metal_netlist(layout, cell, labels=None):
    """Nets of met1 to met3 joined through their vias; labels name them where given."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*numbers), name) for name, numbers in METALS.items()}
    for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(layers[lower])
        l2n.connect(layers[cut])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    if labels:
        texts = l2n.make_text_layer(layout.layer(*labels), "labels")
        l2n.connect(layers["met2"], texts)
    l2n.extract_netlist()
    return l2n, layers


def tile_met2(tile):
    """met2 of a tile by port, from the tile's own metal and its labels."""
    l2n, layers = metal_netlist(tile.drawn.layout, tile.drawn.top, MET2_LABEL)
    circuit = next(l2n.netlist().each_circuit_top_down())
    found = {}
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, layers["met2"], True)
        if shapes.is_empty():
            continue
        assert net.name in tile.plan.ports, f"met2 of tile {tile.name} on an unlabelled net {net.name!r}"
        assert net.name not in found, f"tile {tile.name} has two met2 pieces labelled {net.name}"
        found[net.name] = shapes
    assert sorted(found) == sorted(tile.plan.ports)
    return found


def block_met2(block, gds):
    """met2 of the written block by block net: tiles through their connections, stubs from the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    tiles = {part.tile.name: part for part in block.parts}
    regions = {}

    # Tile met2 where the file places each tile
    placed = [inst for inst in top.each_inst()]
    assert sorted(layout.cell(inst.cell_index).name for inst in placed) == sorted(tiles)
    for inst in placed:
        part = tiles[layout.cell(inst.cell_index).name]
        for port, shapes in tile_met2(part.tile).items():
            net = part.connections[port]
            regions.setdefault(net, db.Region()).insert(shapes.transformed(inst.cell_inst.trans))

    # The top cell's own met2 must be exactly the stubs
    own = db.Region(top.shapes(layout.layer(*METALS["met2"])))
    stubs = db.Region()
    for net, boxes in block.stubs.items():
        for box in boxes:
            stubs.insert(box)
            regions.setdefault(net, db.Region()).insert(box)
    assert (own ^ stubs).is_empty(), "the top cell holds met2 that is no stub"
    return {net: region.merged() for net, region in regions.items()}


def touching(regions):
    """Pairs of nets whose met2 overlaps, abuts or sits closer than m2.2."""
    space = snap(RULES["m2.2"])
    pairs = []
    for (one, first), (other, second) in combinations(sorted(regions.items()), 2):
        if not (first.sized(1) & second).is_empty() or not first.separation_check(second, space).is_empty():
            pairs.append((one, other))
    return pairs


# Stubs against the tiles' own metal

def test_stubs_touch_no_other_net(written):
    block, gds, _, _ = written
    print(f"checking met2 per net of {block.name}")
    regions = block_met2(block, gds)
    assert touching(regions) == []


def test_touch_check_sees_a_bridge(written):
    block, gds, _, _ = written
    regions = block_met2(block, gds)
    out, mid = block.stubs["out"][0], block.stubs["mid"][0]
    bridge = db.Box(out.right - 100, min(out.bottom, mid.bottom), out.right, max(out.top, mid.top))
    regions["out"] = (regions["out"] + db.Region(bridge)).merged()
    assert ("mid", "out") in touching(regions)


@pytest.mark.parametrize("gap, caught", [(0.135, True), (0.14, False), (0.0, True)])
def test_touch_check_at_the_spacing_limit(gap, caught):
    first = db.Region(db.Box(0, 0, 1000, 350))
    second = db.Region(db.Box(1000 + snap(gap), 0, 2000, 350))
    assert (touching({"a": first, "b": second}) == [("a", "b")]) == caught
    assert (touching({"b": second, "a": first}) == [("a", "b")]) == caught


def test_tile_tracks_keep_their_own_rows():
    for parts in (nfet_block(), pfet_block()):
        for tile, _ in parts:
            shapes = tile_met2(tile)
            assert touching(shapes) == [], tile.name


def test_nets_join_only_their_own_ports(written):
    block, gds, _, _ = written
    layout, top = read_gds(gds)
    l2n, layers = metal_netlist(layout, top)

    # Probe every stubbed tile track and every trunk
    found = {}
    for part in block.parts:
        for port in part.tile.plan.ports:
            net = part.connections[port]
            if net not in block.trunks:
                continue
            box = next(box for layer, box in part.tile.drawn.pins[port] if layer == "met2")
            probe = l2n.probe_net(layers["met2"], part.shift * box.center())
            assert probe is not None, (part.tile.name, port)
            found.setdefault(net, set()).add(probe.cluster_id)
    for net, trunk in block.trunks.items():
        probe = l2n.probe_net(layers["met3"], trunk.center())
        assert probe is not None, net
        found[net].add(probe.cluster_id)
    assert all(len(ids) == 1 for ids in found.values()), found
    clusters = [ids.pop() for ids in found.values()]
    assert len(set(clusters)) == len(clusters)


def test_via2_only_under_its_own_trunk(written):
    block, gds, _, _ = written
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    cuts = list(db.Region(top.shapes(layout.layer(*METALS["via2"]))).each())
    assert len(cuts) >= sum(len(boxes) for boxes in block.stubs.values())
    for cut in cuts:
        owners = [net for net, trunk in block.trunks.items() if trunk.contains(cut.bbox().p1) and
                  trunk.contains(cut.bbox().p2)]
        assert len(owners) == 1, cut
        assert any(stub.contains(cut.bbox().p1) and stub.contains(cut.bbox().p2)
                   for stub in block.stubs[owners[0]]), cut


# Trunks and pins

def test_every_port_has_a_pin_on_its_trunk(written):
    block, gds, _, abstract = written
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = [shape.box for shape in top.shapes(layout.layer(*MET3_PIN)).each()]
    texts = [shape.text for shape in top.shapes(layout.layer(*MET3_LABEL)).each(db.Shapes.STexts)]
    assert sorted(text.string for text in texts) == sorted(PORTS)
    for text in texts:
        trunk = block.trunks[text.string]
        assert trunk in pins
        assert trunk.contains(text.trans.disp)
        assert block.drawn.pins[text.string] == [("met3", trunk)]

    # LEF pins on the same met3
    lef = abstract.read_text()
    for port in PORTS:
        trunk = block.trunks[port]
        rect = " ".join(f"{value / 1000:.3f}" for value in (trunk.left, trunk.bottom, trunk.right, trunk.top))
        assert re.search(rf"PIN {port}\n(?:.*\n)*?\s+LAYER met3 ;\n\s+RECT {rect} ;", lef), port


def test_trunks_per_net(written):
    block, _, _, _ = written
    inner = {"tail", "mid"}
    assert set(block.trunks) == set(PORTS) | inner
    assert "spare" not in block.stubs
    xs = sorted(trunk.left for trunk in block.trunks.values())
    assert all(right - left >= snap(0.8) for left, right in zip(xs, xs[1:]))
    for net, trunk in block.trunks.items():
        assert trunk.width() == snap(0.4)
        assert trunk.width() * trunk.height() * 1e-6 >= RULES["m3.6"] - 1e-9, net
        for stub in block.stubs[net]:
            assert trunk.bottom <= stub.bottom and stub.top <= trunk.top
            assert stub.right == trunk.right


def test_single_port_trunk_meets_the_area_rule(written):
    block, _, _, _ = written
    rail = "vdd" if block.name == "ota_n" else "vss"
    assert len(block.stubs[rail]) == 1
    trunk = block.trunks[rail]
    area = trunk.width() * trunk.height() * 1e-6
    shorter = trunk.width() * (trunk.height() - snap(0.005)) * 1e-6
    assert shorter < RULES["m3.6"] <= area + 1e-9


# Placement

def test_tiles_stacked_left_aligned(written):
    block, _, _, _ = written
    outlines = [part.tile.drawn.outline.transformed(part.shift) for part in block.parts]
    assert [box.left for box in outlines] == [0] * len(outlines)
    assert outlines[0].bottom == 0
    for lower, upper in zip(outlines, outlines[1:]):
        assert upper.bottom - lower.top == snap(TILE_GAP)
    assert TILE_GAP >= max(RULES[name] for name in ("nwell.2a", "difftap.9", "difftap.11", "nsd.2"))


def test_outline_covers_everything_from_the_origin(written):
    block, gds, _, _ = written
    layout = db.Layout()
    layout.read(str(gds))
    outline = block.drawn.outline
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.contains(layout.top_cell().bbox().p1) and outline.contains(layout.top_cell().bbox().p2)
    assert outline.right >= max(trunk.right for trunk in block.trunks.values())


def test_every_transistor_inside_its_ring(written):
    block, gds, _, _ = written
    result = ring.check(gds)
    print(result.line())
    assert result.passed, result.message
    assert result.devices == sum(len(part.tile.plan.units) for part in block.parts)


def test_tiles_are_instances_of_their_own_cells(written):
    block, gds, _, _ = written
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [block.name]
    names = [layout.cell(inst.cell_index).name for inst in layout.top_cell().each_inst()]
    assert sorted(names) == sorted(part.tile.name for part in block.parts)
    assert len({cell.name for cell in layout.each_cell()}) == layout.cells()


# Netlist

def test_netlist_is_hierarchical(written):
    block, _, spice, _ = written
    deck = spice.read_text()
    lines = deck.splitlines()
    assert lines[0] == f"* Generated by bhiquad ({COMMAND}); edit the generator, not this file"
    assert sum(line.startswith("* Generated") for line in lines) == 1
    assert " m=" not in deck.lower()

    # Every tile's subcircuit once, then the block's
    subckts = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subckts == [part.tile.name for part in block.parts] + [block.name]
    for part in block.parts:
        body = part.tile.spice().splitlines()[1:]
        start = lines.index(body[0])
        assert lines[start:start + len(body)] == body

    # Block ports and one X line per tile in the tile's port order
    start = lines.index(f".subckt {block.name} {' '.join(PORTS)}")
    instances = lines[start + 1:-1]
    assert lines[-1] == ".ends"
    assert len(instances) == len(block.parts)
    for line, part in zip(instances, block.parts):
        words = line.split()
        assert words[0] == f"X{part.tile.name}"
        assert words[-1] == part.tile.name
        assert words[1:-1] == [part.connections[port] for port in part.tile.plan.ports]


def test_netlist_of_the_nfet_block():
    block = assemble("ota_n", nfet_block(), PORTS, COMMAND)
    lines = block.spice().splitlines()
    assert lines[-5:] == [".subckt ota_n vdd vss ibias inp inn out",
                          "Xtail_n vss ibias tail spare tail_n",
                          "Xinput_n vss tail inp inn mid out input_n",
                          "Xload_p vdd mid out load_p",
                          ".ends"]


def test_lef_uses_of_the_rails(written):
    _, _, _, abstract = written
    lef = abstract.read_text()
    assert re.search(r"PIN vdd\n\s+DIRECTION INOUT ;\n\s+USE POWER ;", lef)
    assert re.search(r"PIN vss\n\s+DIRECTION INOUT ;\n\s+USE GROUND ;", lef)
    assert re.search(r"PIN out\n\s+DIRECTION INOUT ;\n\s+USE SIGNAL ;", lef)


# Refusals

def test_unknown_tile_port_refused():
    parts = nfet_block()
    parts[1][1]["dc"] = "out"
    assert "no port 'dc'" in refused("parts", parts)


def test_unconnected_tile_port_refused():
    parts = nfet_block()
    del parts[2][1]["out1"]
    assert "port out1 of tile load_p is not connected" in refused("parts", parts)


def test_unused_block_port_refused():
    assert "block port vbias is used by no tile" in refused("ports", ports=PORTS + ["vbias"])


def test_two_tiles_with_one_name_refused():
    parts = nfet_block()
    twin = mirror(dev="nfet_01v8_lvt", ratio="1:1:1", name="tail_n")
    parts.append((twin, {"vss": "vss", "in": "ibias", "out1": "tail", "out2": "spare"}))
    assert "two tiles are named tail_n" in refused("parts", parts)


@pytest.mark.parametrize("first", [True, False])
def test_tile_named_like_another_tiles_leaf_refused(first):
    parts = nfet_block()[:2]
    # The tiles refuse such a name, so the plan is renamed after the tile is made
    clash = mirror(dev="pfet_01v8_lvt", ratio="1:1", name="clash")
    clash.plan.cell = "nfet_01v8_lvt_w1_l2"
    part = (clash, {"vdd": "vdd", "in": "mid", "out1": "out"})
    parts = [part, *parts] if first else [*parts, part]
    assert "nfet_01v8_lvt_w1_l2" in refused("parts", parts)


def test_tile_named_like_its_own_leaf_refused():
    parts = nfet_block()
    twin = mirror(dev="nfet_01v8_lvt", ratio="1:1", name="twin")
    twin.plan.cell = "nfet_01v8_lvt_w1_l2"
    parts.append((twin, {"vss": "vss", "in": "ibias", "out1": "tail"}))
    assert "holds itself" in refused("parts", parts)


def test_mirror_refuses_the_name_of_its_unit_cell():
    with pytest.raises(BadInput):
        mirror(dev="nfet_01v8_lvt", ratio="1:1", name="nfet_01v8_lvt_w1_l2")


def test_pair_refuses_the_name_of_its_unit_cell():
    with pytest.raises(BadInput):
        pair(dev="nfet_01v8_lvt", w=4, l=2, pattern="AB/BA", name="nfet_01v8_lvt_w2_l2")


def test_block_named_like_a_tile_refused():
    refused("name", name="input_n")


@pytest.mark.parametrize("name", ["1blk", "a b", "", None])
def test_bad_block_name_refused(name):
    refused("name", name=name)


def test_port_listed_twice_refused():
    assert "listed twice" in refused("ports", ports=PORTS + ["out"])


def test_no_ports_refused():
    refused("ports", ports=[])


def test_bad_net_name_refused():
    parts = nfet_block()
    parts[0][1]["in"] = "i bias"
    assert "not a net name" in refused("parts", parts)


def test_psub_rails_on_two_nets_refused():
    parts = nfet_block()
    parts[0][1]["vss"] = "gnd"
    assert "substrate" in refused("parts", parts, ports=PORTS + ["gnd"])


def test_multiline_command_refused():
    refused("command", command="make\nrm -rf")


def test_empty_parts_refused():
    refused("parts", parts=[], ports=["vss"])


def test_tile_without_met2_tracks_refused():
    array = caps(unit="cap_mim_m3_1:2x2", count="2+2", dummies=0, name="cap_pair")
    parts = nfet_block() + [(array, {port: port for port in array.plan.ports})]
    assert "no met2 track" in refused("parts", parts, ports=PORTS + array.plan.ports[1:])
