# Transconductor bank assembled from tiles

import re

import pytest

from bhiquad import BadInput
from bhiquad.circuits import mo_ota
from bhiquad.circuits.mo_ota import MAX_OUTPUTS, output_nets, parse_outputs
from bhiquad.rules import ring

from conftest import cli_env, run_cli

DEVICE = re.compile(r"^X\S+ .* (sky130_fd_pr__\w+) w=(\S+) l=(\S+)$")


def subcircuits(deck):
    """Each .subckt's ports and body lines."""
    found = {}
    name = None
    for line in deck.splitlines():
        if line.startswith(".subckt "):
            words = line.split()
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            found[name]["lines"].append(line)
    return found


@pytest.fixture(scope="module")
def demo():
    print("building the +2,-2 bank")
    return mo_ota(outputs="+2,-2", ib="20n")


# Output lists

@pytest.mark.parametrize("text, counts", [("+2,-2", (2, 2)), ("+1", (1, 0)), ("+1,-2", (1, 2)), ("+3,-0", (3, 0)),
                                          ("-1", (0, 1)), (" -2 , +1 ", (1, 2))])
def test_output_lists(text, counts):
    assert parse_outputs(text) == counts


@pytest.mark.parametrize("text", ["", "2,2", "+2,+1", "+0", "+0,-0", "+2;-2", "+a", "+9", None, "+2,-2,+1"])
def test_bad_output_lists_refused(text):
    with pytest.raises(BadInput) as caught:
        parse_outputs(text)
    assert caught.value.argument == "--outputs"


@pytest.mark.parametrize("text", ["+7", "-7", "+7,-6", "+6,-7"])
def test_one_output_past_the_limit_refused(text):
    with pytest.raises(BadInput, match="more than 6 outputs of one sense") as caught:
        parse_outputs(text)
    assert caught.value.argument == "--outputs"


def test_unused_drains_go_to_vcm():
    assert output_nets(3, 3, 1) == [("outn1", "outp1"), ("vcm", "outp2"), ("vcm", "outp3")]
    assert output_nets(2, 1, 2) == [("outn1", "outp1"), ("outn2", "vcm")]


# Assembly

def test_ports_in_the_declared_order(demo):
    top = subcircuits(demo.spice())["mo_ota"]
    assert top["ports"] == ["vdd", "vss", "vcn", "vcp", "vct", "ib", "inp", "inn", "outp1", "outp2", "outn1", "outn2"]


@pytest.mark.parametrize("outputs, ports", [("+1", ["vdd", "vss", "vcm"]), ("+2,-1", ["vdd", "vss", "vcm"]),
                                            ("+1,-1", ["vdd", "vss", "vcn"])])
def test_vcm_is_a_port_only_for_an_unused_drain(outputs, ports):
    block = mo_ota(outputs=outputs, ib="10n", name="bank")
    assert subcircuits(block.spice())["bank"]["ports"][:3] == ports


def test_netlist_holds_only_devices_placed_by_tiles(demo):
    cells = subcircuits(demo.spice())
    top = cells.pop("mo_ota")
    tiles = {part.tile.name for part in demo.parts}
    assert set(cells) == tiles

    # The block itself places tiles only, and every device line lies in a tile
    assert all(line.split()[-1] in tiles for line in top["lines"])
    for name, cell in cells.items():
        assert cell["lines"], name
        assert all(DEVICE.match(line) for line in cell["lines"]), name
    assert sum(len(cell["lines"]) for cell in cells.values()) == sum(len(part.tile.plan.units) for part in demo.parts)


def test_each_output_pair_has_its_pair_tile(demo):
    top = subcircuits(demo.spice())["mo_ota"]
    pairs = [line.split() for line in top["lines"] if line.split()[-1].startswith("mo_ota_pair")]
    assert [words[1:7] for words in pairs] == [["vss", "s1", "inp", "inn", "da1", "db1"],
                                               ["vss", "s2", "inp", "inn", "da2", "db2"]]


def terminals(cell):
    """Units of each (drain, gate, source) in a tile's subcircuit."""
    found = {}
    for line in cell["lines"]:
        words = line.split()
        if not words[0].startswith("Xdummy"):
            found[tuple(words[1:4])] = found.get(tuple(words[1:4]), 0) + 1
    return found


def test_every_tail_sits_under_a_cascode_on_vct(demo):
    cells = subcircuits(demo.spice())
    assert terminals(cells["mo_ota_bias"]) == {("z", "ib", "vss"): 2, ("t1", "ib", "vss"): 4, ("t2", "ib", "vss"): 4,
                                               ("q1", "ib", "vss"): 2}

    # The diode takes its gate from its cascode's drain, and every cascode runs at the diode's density
    assert terminals(cells["mo_ota_tcascode"]) == {("ib", "vct", "z"): 2, ("s1", "vct", "t1"): 4,
                                                   ("s2", "vct", "t2"): 4, ("q2", "vct", "q1"): 2}
    assert "mo_ota_replica" not in cells
    top = subcircuits(demo.spice())["mo_ota"]
    pairs = [line.split() for line in top["lines"] if line.split()[-1].startswith("mo_ota_pair")]
    assert [words[2] for words in pairs] == ["s1", "s2"]


def test_every_transistor_inside_its_ring(demo, tmp_path):
    demo.write(tmp_path)
    result = ring.check(tmp_path / "mo_ota.gds")
    assert result.passed, result.line()
    assert result.devices == sum(len(part.tile.plan.units) for part in demo.parts)


@pytest.mark.parametrize("outputs", ["+1", "+1,-2", "+3,-0"])
def test_other_output_lists_build(outputs, tmp_path):
    block = mo_ota(outputs=outputs, ib="10n", name="bank")
    paths = block.write(tmp_path)
    assert [path.name for path in paths] == ["bank.gds", "bank.spice", "bank.lef"]
    plus, minus = parse_outputs(outputs)
    ports = subcircuits(block.spice())["bank"]["ports"]
    assert ports[8 + (plus != minus):] == [f"outp{k + 1}" for k in range(plus)] + [f"outn{k + 1}" for k in range(minus)]
    assert ring.check(tmp_path / "bank.gds").passed


@pytest.mark.parametrize("outputs", ["+6", "-6", "+6,-6"])
def test_most_outputs_build(outputs, tmp_path):
    print(f"building the {outputs} bank at the output limit")
    assert MAX_OUTPUTS == 6
    block = mo_ota(outputs=outputs, ib="10n", name="bank")
    block.write(tmp_path)
    plus, minus = parse_outputs(outputs)
    ports = subcircuits(block.spice())["bank"]["ports"]
    assert ports[8 + (plus != minus):] == [f"outp{k + 1}" for k in range(plus)] + [f"outn{k + 1}" for k in range(minus)]
    assert len([part for part in block.parts if part.tile.name.startswith("bank_pair")]) == 6
    assert ring.check(tmp_path / "bank.gds").passed


@pytest.mark.parametrize("ib", ["0.5n", "1u", "500p", "1000n"])
def test_bias_at_its_limits_accepted(ib):
    print(f"planning the bank at ib = {ib}")
    assert mo_ota(outputs="+1", ib=ib, name="bank").ports[-1] == "outp1"


# Command line

ERRORS = [
    ("outputs-garbled", ["--outputs", "2,2"], {}, "--outputs"),
    ("outputs-none", ["--outputs", "+0,-0"], {}, "--outputs"),
    ("outputs-twice", ["--outputs", "+1,+1"], {}, "--outputs"),
    ("bias-zero", ["--ib", "0n"], {}, "--ib"),
    ("bias-no-unit", ["--ib", "20"], {}, "--ib"),
    ("bias-garbled", ["--ib", "twenty"], {}, "--ib"),
    ("bias-too-large", ["--ib", "2u"], {}, "--ib"),
    ("bias-just-below", ["--ib", "0.499n"], {}, "--ib"),
    ("bias-just-above", ["--ib", "1.001u"], {}, "--ib"),
    ("outputs-plus-past-limit", ["--outputs", "+7"], {}, "--outputs: '+7' has more than 6 outputs"),
    ("outputs-minus-past-limit", ["--outputs", "-7"], {}, "--outputs: '-7' has more than 6 outputs"),
    ("name-unit-cell", ["--name", "nfet_01v8_lvt_w4_l16"], {}, "--name"),
    ("kit-wrong", ["--pdk", "nokit"], {}, "--pdk"),
]


@pytest.mark.parametrize("words, changes, named", [case[1:] for case in ERRORS], ids=[case[0] for case in ERRORS])
def test_refused_and_nothing_written(words, changes, named, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    run = run_cli(["build", "mo-ota", *words, "--out", str(out)], env=cli_env(**changes))
    assert run.returncode == 2, run.stderr
    assert named in run.stderr
    assert "Traceback" not in run.stderr
    assert list(out.iterdir()) == []


def test_exact_command_writes_three_files(tmp_path):
    run = run_cli(["build", "mo-ota", "--outputs", "+2,-2", "--ib", "20n", "--out", str(tmp_path)])
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mo_ota.gds", "mo_ota.lef", "mo_ota.spice"]


def test_most_outputs_from_the_command_line(tmp_path):
    run = run_cli(["build", "mo-ota", "--outputs", "+6,-6", "--ib", "1u", "--name", "bank", "--out", str(tmp_path)])
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bank.gds", "bank.lef", "bank.spice"]
