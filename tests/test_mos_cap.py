# MOS capacitor density

import importlib
import importlib.util
import math
import sys
from pathlib import Path

import pytest

from bhiquad import area

# The package's name servo is the netlist function
SERVO = importlib.import_module("bhiquad.circuits.servo")

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "biquad_model" / "mos_cap.py"

spec = importlib.util.spec_from_file_location("mos_cap", SCRIPT)
mos_cap = importlib.util.module_from_spec(spec)
sys.modules["mos_cap"] = mos_cap
spec.loader.exec_module(mos_cap)

# tt, 27 C, 0.7 V and the least over the table, fF/um2, from benches/biquad_model/mos_cap.py
TYPICAL = 7.201
LEAST = 6.789
TOLERANCE = 0.10


def deck_text(**changes):
    lines = {name: "7.2" for name in mos_cap.names() if name.startswith("density_")}
    lines.update({name: "0" for name in mos_cap.names() if name.startswith("leak_")})
    lines["unit_um2"] = "100"
    lines.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in lines.items()) + "\n"


# One corner with the kit's models

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    print("running benches/mos_cap.sp at tt")
    return mos_cap.run_corner("tt", tmp_path_factory.mktemp("mos_cap"))


def test_density_at_tt_matches_the_table(typical):
    found = typical["density_t27_g700_ff_um2"]
    print(f"tt, 27 C, 0.7 V: {found:.4f} fF/um2 against {TYPICAL} in the table")
    assert abs(found / TYPICAL - 1) <= TOLERANCE


def test_density_agrees_with_the_oxide(typical):
    epsrox, toxe = mos_cap.card_oxide()
    hand = mos_cap.hand_density(epsrox, toxe)
    print(f"Cox from the card: {hand:.4f} fF/um2 (toxe {toxe * 1e9:.4g} nm)")
    assert hand == pytest.approx(8.325, rel=1e-3)
    assert mos_cap.hand_agrees(typical["density_t27_g700_ff_um2"], hand)


def test_area_takes_the_least_density():
    width, length = SERVO.CAPACITOR_UNIT
    assert SERVO.MOS_CAP_DENSITY == pytest.approx(LEAST * 1e-15, rel=1e-4)
    units = SERVO.capacitor_units(SERVO.CAPACITANCE)
    assert units == math.ceil(SERVO.CAPACITANCE / (LEAST * 1e-15 * width * length) - 1e-9)
    fingers = sum(unit.device != "." for tile, _ in area.servo_capacitor_tiles(SERVO.CAPACITANCE)
                  for unit in tile.plan.units)
    assert fingers == units * area.fingers_of(width)


# Missing or garbled inputs

def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mos_cap.CapError, match="kit models"):
        mos_cap.run_corner("tt", tmp_path)
    with pytest.raises(mos_cap.CapError, match="kit models"):
        mos_cap.card_oxide()


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mos_cap, "DECK", tmp_path / "absent.sp")
    with pytest.raises(mos_cap.CapError, match="no deck"):
        mos_cap.run_corner("tt", tmp_path)


def test_card_without_the_unit_fails(tmp_path):
    card = tmp_path / "sky130A" / mos_cap.CARD
    card.parent.mkdir(parents=True)
    card.write_text(f".subckt  {mos_cap.SUBCIRCUIT} d g s b\n.model x.1 nmos\n+ lmin = 1E-6 lmax = 2E-6 "
                    f"wmin = 1E-6 wmax = 2E-6 toxe = 4E-9 epsrox = 3.9\n.ends {mos_cap.SUBCIRCUIT}\n")
    with pytest.raises(mos_cap.CapError, match="no bin"):
        mos_cap.card_oxide(str(tmp_path))


@pytest.mark.parametrize("changes, match", [
    ({"density_t27_g700_ff_um2": "abc"}, "density_t27_g700_ff_um2"),
    ({"density_t85_g600_ff_um2": "0"}, "density_t85_g600_ff_um2"),
    ({"unit_um2": "50"}, "50 um2"),
])
def test_garbled_figures_fail(changes, match):
    with pytest.raises(mos_cap.CapError, match=match):
        mos_cap.read(deck_text(**changes), "deck")


def test_missing_figure_fails():
    text = "".join(line + "\n" for line in deck_text().splitlines() if not line.startswith("leak_t85_g800_a"))
    with pytest.raises(mos_cap.CapError, match="leak_t85_g800_a"):
        mos_cap.read(text, "deck")


# The hand agreement at its limits, and the least and greatest of a table

@pytest.mark.parametrize("density, agrees", [(0.7, True), (0.7 * (1 - 1e-9), False), (1.3, True),
                                             (1.3 * (1 + 1e-9), False), (0.5, False), (2.0, False)])
def test_hand_agreement_limits(density, agrees):
    assert mos_cap.hand_agrees(density, 1.0) is agrees


def test_hand_of_zero_never_agrees():
    assert not mos_cap.hand_agrees(1.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    table = dict(list({"tt": {"density_t27_g700_ff_um2": 7.2, "leak_t27_g700_a": 0.0},
                       "fs": {"density_t85_g600_ff_um2": 6.8, "density_t27_g700_ff_um2": 7.4}}.items())[::order])
    least, greatest = mos_cap.extremes(table)
    assert least == (6.8, "fs", "density_t85_g600_ff_um2")
    assert greatest == (7.4, "fs", "density_t27_g700_ff_um2")


def test_extremes_of_nothing_fail():
    with pytest.raises(mos_cap.CapError):
        mos_cap.extremes({"tt": {}})
