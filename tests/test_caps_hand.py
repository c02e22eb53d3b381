# Capacitor array bench and hand calculation

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


hand = load("caps_hand")
bench = load("caps_ratio")

NETLIST = """* caps_8p8, extracted
.subckt caps_8p8 vss c1 c2
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 c1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 c2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 c1 vss sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10
Cw0 c1 c2 3.6e-14
.ends caps_8p8
"""

BENCH_OUTPUT = """caps_c1_pf = 1.77954
caps_c1_units = 8
caps_c2_pf = 1.77868
caps_c2_units = 8
caps_c1_c2_ff = 36.3649
caps_ratio_err_pct = 0.0481913
"""

SECTION = """* models
.lib tt
.param corner_factor=1
.include caps.spice
.endl tt
.lib ss
.include other.spice
.endl ss
"""


def write_library(folder, caps_text):
    (folder / "sky130.lib.spice").write_text(SECTION)
    (folder / "caps.spice").write_text(caps_text)
    (folder / "other.spice").write_text("+ camimc = 9e-15\n")
    return folder / "sky130.lib.spice"


# Run the full comparison

def test_hand_calculation_agrees_with_bench():
    print("running the bench on the view and the hand calculation")
    result = hand.hand_check()
    print(f"hand {result['hand_pf']:.4f} pF, bench {result['bench_pf']:.4f} pF")
    assert result["unit_ff"] == pytest.approx(207.6)
    hand.compare(result["hand_pf"], result["bench_pf"])


def test_hand_check_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(hand.HandCheckError):
        hand.hand_check(tmp_path / "missing.spice")


def test_hand_check_refuses_a_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(hand.HandCheckError, match="PDK_ROOT"):
        hand.hand_check()


# Check the agreement limits

@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_tolerance_passes(side):
    hand.compare(1.0 * (1 + side * 0.999 * hand.TOLERANCE), 1.0)


@pytest.mark.parametrize("side", [1, -1])
def test_just_past_tolerance_fails(side):
    with pytest.raises(hand.HandCheckError):
        hand.compare(1.0 * (1 + side * 1.001 * hand.TOLERANCE), 1.0)


@pytest.mark.parametrize("predicted, simulated", [(2.0, 1.0), (1.0, 2.0), (0.5, 1.0), (1.0, 0.5)])
def test_factor_of_two_fails(predicted, simulated):
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, simulated)


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.inf), (0.0, 1.0), (1.0, -1.0)])
def test_not_a_capacitance_fails(predicted, simulated):
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, simulated)


# Read the kit's coefficients

def test_coefficients_of_the_kit():
    library = hand.model_library(os.environ["PDK_ROOT"])
    area, perimeter = hand.coefficients(library)
    assert (area, perimeter) == (2.00e-15, 0.19e-15)


def test_coefficients_from_a_section(tmp_path):
    library = write_library(tmp_path, "+ camimc=  2.00e-15 ; Units: farad/micrometer^2\n+ cpmimc = 0.19e-15 ; Units\n")
    assert hand.coefficients(library) == (2.00e-15, 0.19e-15)


@pytest.mark.parametrize("text", [
    "",
    "+ camimc = 2e-15\n",
    "+ cpmimc = 0.19e-15\n",
    "+ camimc = 2e-15\n+ cpmimc = 0.19e-15x\n",
    "+ camimc = {2e-15*k}\n+ cpmimc = 0.19e-15\n",
    "+ camimc = 2e-15\n+ camimc = 3e-15\n+ cpmimc = 0.19e-15\n",
    "+ camimc = 2e-9\n+ cpmimc = 0.19e-15\n",
])
def test_missing_or_garbled_coefficients_fail(text, tmp_path):
    with pytest.raises(hand.HandCheckError):
        hand.coefficients(write_library(tmp_path, text))


def test_missing_section_fails(tmp_path):
    library = write_library(tmp_path, "+ camimc = 2e-15\n+ cpmimc = 0.19e-15\n")
    with pytest.raises(hand.HandCheckError, match="section ff"):
        hand.coefficients(library, "ff")


def test_unit_capacitance():
    assert hand.unit_capacitance(10, 10, 2e-15, 0.19e-15) == pytest.approx(207.6e-15)
    assert hand.unit_capacitance(5, 12, 2e-15, 0) == pytest.approx(120e-15)


# Read the bench output

def test_bench_output_parses():
    assert hand.parse_bench(BENCH_OUTPUT) == 1.77954


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("caps_c1_pf = 1.77954\n", ""),
    BENCH_OUTPUT.replace("caps_c1_units = 8\n", ""),
    BENCH_OUTPUT.replace("caps_c1_pf = 1.77954", "caps_c1_pf = nan"),
    BENCH_OUTPUT.replace("caps_c1_pf = 1.77954", "caps_c1_pf = 1.7.7"),
    BENCH_OUTPUT.replace("caps_c1_pf = 1.77954", "caps_c1_pf = -1.78"),
    BENCH_OUTPUT.replace("caps_c1_units = 8", "caps_c1_units = 7"),
    BENCH_OUTPUT + "caps_c1_pf = 1.8\n",
])
def test_missing_or_garbled_bench_output_fails(text):
    with pytest.raises(hand.HandCheckError):
        hand.parse_bench(text)


# The bench: netlist, charges and figures

def test_netlist_parses(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert bench.read_netlist(path) == (["vss", "c1", "c2"], {"c1": 2, "c2": 1})


@pytest.mark.parametrize("text", [
    "",
    NETLIST.replace(".subckt caps_8p8", ".subckt other"),
    NETLIST + NETLIST,
    NETLIST.replace("vss c1 c2\n", "c1 c2\n", 1),
    NETLIST.replace("vss c1 c2\n", "vss c1\n", 1),
    NETLIST.replace("X2 c2 vss", "X2 c2 c1"),
    NETLIST.replace("X1 c1 vss sky130", "X1 c1 vss c2 sky130"),
    NETLIST.replace(".ends caps_8p8\n", ""),
])
def test_missing_or_garbled_netlist_fails(text, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_netlist(path)


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_netlist(tmp_path / "missing.spice")
    with pytest.raises(bench.BenchError):
        bench.read_netlist(None)


CHARGES = "q_c1_c1 = 1.7e-12\nq_c1_c2 = 3.6e-14\nq_c2_c1 = 3.6e-14\nq_c2_c2 = 1.6e-12\n"


def test_charges_parse():
    charges = bench.parse_charges(CHARGES, ["c1", "c2"])
    values = bench.figures(charges, {"c1": 8, "c2": 8})
    assert values["caps_c1_pf"] == pytest.approx(1.7)
    assert values["caps_c1_c2_ff"] == pytest.approx(36)
    assert values["caps_ratio_err_pct"] == pytest.approx(100 * (1.7 / 1.6 - 1))


@pytest.mark.parametrize("text", [
    "",
    CHARGES.replace("q_c2_c2 = 1.6e-12\n", ""),
    CHARGES.replace("q_c1_c1 = 1.7e-12", "q_c1_c1 = nan"),
    CHARGES + "q_c1_c1 = 1.7e-12\n",
])
def test_missing_or_garbled_charges_fail(text):
    with pytest.raises(bench.BenchError):
        bench.parse_charges(text, ["c1", "c2"])


@pytest.mark.parametrize("first, second", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (1.0, math.nan)])
def test_ratio_of_no_capacitance_fails(first, second):
    with pytest.raises(bench.BenchError):
        bench.ratio_error(first, second)


@pytest.mark.parametrize("first, second, error", [(1.01, 1.0, 1.0), (1.0, 1.01, -0.990099)])
def test_ratio_error_in_both_orders(first, second, error):
    assert bench.ratio_error(first, second) == pytest.approx(error, abs=1e-5)


def test_negative_capacitance_fails():
    charges = bench.parse_charges(CHARGES.replace("q_c2_c2 = 1.6e-12", "q_c2_c2 = -1.6e-12"), ["c1", "c2"])
    with pytest.raises(bench.BenchError):
        bench.figures(charges, {"c1": 8, "c2": 8})


@pytest.mark.parametrize("netlist", ["missing.spice", "empty.spice"])
def test_bench_exits_non_zero_without_a_netlist(netlist, tmp_path):
    (tmp_path / "empty.spice").write_text("")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / netlist), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(BENCHES / "caps_ratio.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "caps_ratio: error:" in done.stderr
