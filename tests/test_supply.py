# Supply estimate against the drawn bank

import importlib
import re
from pathlib import Path

import pytest

from bhiquad import sizing
from bhiquad.sizing import SizingError, bank_supply, biquad_supply, measured_bank_supply

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mo_ota_supply.sp"
NETLIST = ROOT / "views" / "mo_ota.spice"
CASES = ROOT / "tests" / "cases"

# The package's name clamp is the netlist function
CLAMP = importlib.import_module("bhiquad.circuits.clamp")

# Bias of the supply deck, A, and the share by which a branch may miss its estimate. The smallest
# branch of a +2,-2 bank is ib, a ninth of the whole, so a branch left out misses by 11 %.
BANK_IB = 11e-9
BANK_PAIRS = 2
TOLERANCE = 0.05
PAST = 1e-3

# Figures a canned run gives: the bank's pin, the bias input and the three cascode-bias diodes
CANNED = {"bank_a": 55e-9, "bias_input_a": 11e-9, "vcn_a": 11e-9, "vcp_a": 11e-9, "vct_a": 11e-9, "total_a": 99e-9}


def canned(**changes):
    figures = dict(CANNED, **changes)
    return lambda deck, needed: {name: figures[name] for name in needed}


def estimated_branches(estimate):
    """The estimate's terms grouped as the deck reads them: the bank's own pin carries the load
    reference and the tails."""
    return {"bank": estimate["reference"] + estimate["tails"], "bias_input": estimate["bias_input"],
            "cascode_bias": estimate["cascode_bias"], "tail_cascode_bias": estimate["tail_cascode_bias"]}


def misses(estimate, measured):
    """Branches, and the whole, whose measured current lies outside the tolerance of the estimate."""
    pairs = [(name, estimated_branches(estimate)[name], measured[name]) for name in measured]
    pairs.append(("total", sum(estimate.values()), sum(measured.values())))
    return [name for name, predicted, found in pairs if not (predicted > 0 and abs(found / predicted - 1) <= TOLERANCE)]


@pytest.fixture(scope="module")
def measured():
    print(f"running {DECK.name} on {NETLIST.name} at tt, 27 C")
    return measured_bank_supply(DECK, NETLIST)


# The formula

def test_bank_supply_terms():
    assert bank_supply(BANK_IB, 2) == pytest.approx(
        {"bias_input": BANK_IB, "reference": BANK_IB, "tails": 4 * BANK_IB, "cascode_bias": 2 * BANK_IB,
         "tail_cascode_bias": BANK_IB})
    assert bank_supply(BANK_IB, 1, diode=False) == pytest.approx(
        {"bias_input": 0.0, "reference": BANK_IB, "tails": 2 * BANK_IB, "cascode_bias": 2 * BANK_IB,
         "tail_cascode_bias": 0.0})


def test_biquad_supply_sums_bank_terms(monkeypatch):
    calls = []
    real = sizing.bank_supply

    def recorded(ib, pairs, diode=True):
        calls.append((ib, pairs, diode))
        return real(ib, pairs, diode)

    monkeypatch.setattr(sizing, "bank_supply", recorded)
    parts = biquad_supply(10e-9, 6e-9, 20e-9, 40e-9)
    assert sorted(calls) == sorted([(10e-9, 1, True), (10e-9, 2, False), (3e-9, 2, False)])
    assert parts["cascode_bias"] == pytest.approx(2 * (2 * 10e-9 + 3e-9))
    assert parts["tail_cascode_bias"] == pytest.approx(10e-9)
    assert parts["q_tail"] == pytest.approx(20e-9 + 40e-9 + 6e-9)

    # the servo's two diodes at ibias, its tails and sink of 2, 2 and 1 of 29 units, the output tail of
    # 22 and sink of 11 of 10 units, and the clamp's own units of 29
    clamp = CLAMP.BIAS_UNITS / 29
    servo = {name: value for name, value in parts.items() if name.startswith("servo_")}
    assert servo == pytest.approx({"servo_diode": 10e-9, "servo_output_diode": 10e-9,
                                   "servo_integral_tail": 2 / 29 * 10e-9, "servo_proportional_tail": 2 / 29 * 10e-9,
                                   "servo_proportional_sink": 1 / 29 * 10e-9, "servo_output_tail": 22e-9,
                                   "servo_output_sink": 11e-9, "servo_clamp": clamp * 10e-9})
    assert sum(parts.values()) == pytest.approx((14 + 5.3 + 5 / 29 + clamp) * 10e-9 + 4.5 * 6e-9 + 60e-9)


def test_supply_deck_runs_at_the_bank_bias():
    assert re.search(r"^\.param ib=11n$", DECK.read_text(), re.M)


# The drawn bank

def test_drawn_bank_supply_matches_the_estimate(measured):
    estimate = bank_supply(BANK_IB, BANK_PAIRS)
    print("measured " + ", ".join(f"{name} {value * 1e9:.4g} nA" for name, value in measured.items()))
    print(f"estimate {sum(estimate.values()) * 1e9:.4g} nA, measured {sum(measured.values()) * 1e9:.4g} nA")
    assert misses(estimate, measured) == []


@pytest.mark.parametrize("term", ["bias_input", "reference", "tails", "cascode_bias", "tail_cascode_bias"])
def test_a_left_out_branch_misses(measured, term):
    estimate = dict(bank_supply(BANK_IB, BANK_PAIRS), **{term: 0.0})
    assert misses(estimate, measured) != []


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_misses(measured, factor):
    estimate = {name: factor * value for name, value in bank_supply(BANK_IB, BANK_PAIRS).items()}
    assert "total" in misses(estimate, measured)


@pytest.mark.parametrize("scale, inside", [(1 + TOLERANCE * (1 - PAST), True), (1 + TOLERANCE * (1 + PAST), False),
                                           (1 - TOLERANCE * (1 - PAST), True), (1 - TOLERANCE * (1 + PAST), False)],
                         ids=["high-inside", "high-past", "low-inside", "low-past"])
def test_tolerance_ends(scale, inside):
    estimate = bank_supply(BANK_IB, BANK_PAIRS)
    found = {name: scale * value for name, value in estimated_branches(estimate).items()}
    assert (misses(estimate, found) == []) is inside


# Refused runs

def test_measured_supply_reads_every_branch():
    found = measured_bank_supply(DECK, NETLIST, runner=canned())
    assert found == pytest.approx({"bank": 55e-9, "bias_input": 11e-9, "cascode_bias": 22e-9,
                                   "tail_cascode_bias": 11e-9})


@pytest.mark.parametrize("share, passed", [(0.999e-3, True), (1.001e-3, False), (-0.999e-3, True), (-1.001e-3, False)],
                         ids=["more-inside", "more-past", "less-inside", "less-past"])
def test_measured_supply_needs_every_branch_read(share, passed):
    runner = canned(total_a=99e-9 / (1 + share))
    if passed:
        measured_bank_supply(DECK, NETLIST, runner=runner)
        return
    with pytest.raises(SizingError, match="drawn from VDD"):
        measured_bank_supply(DECK, NETLIST, runner=runner)


@pytest.mark.parametrize("name", ["bank_a", "vcp_a", "vct_a"])
def test_measured_supply_refuses_a_zero_branch(name):
    with pytest.raises(SizingError, match=name):
        measured_bank_supply(DECK, NETLIST, runner=canned(**{name: 0.0}))


@pytest.mark.parametrize("deck, message", [("supply_missing.sp", "no figure for vcp_a"),
                                           ("supply_garbled.sp", "unreadable")])
def test_measured_supply_refuses_a_bad_run(deck, message):
    with pytest.raises(SizingError, match=message):
        measured_bank_supply(CASES / deck, NETLIST)


@pytest.mark.parametrize("which", ["deck", "netlist"])
def test_measured_supply_refuses_a_missing_file(which, tmp_path):
    files = {"deck": DECK, "netlist": NETLIST, which: tmp_path / "none.sp"}
    with pytest.raises(SizingError, match="no file"):
        measured_bank_supply(files["deck"], files["netlist"])


def test_measured_supply_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="PATH"):
        measured_bank_supply(DECK, NETLIST)
