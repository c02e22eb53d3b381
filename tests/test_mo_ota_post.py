# Transconductor bank bench and its post script

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bhiquad import spice
from bhiquad.pdk.sky130 import model_header
from bhiquad.sizing import output_gm

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECK = BENCHES / "mo_ota_dc.sp"
CONFIG = ROOT / "signoff" / "mo_ota.toml"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


post = load("mo_ota_post")

DECK_OUTPUT = """gm_ns = 165.765
gm_outp1_ns = 165.765
gm_outp2_ns = 165.764
gm_outn1_ns = 165.764
gm_outn2_ns = 165.764
gm_spread_pct = 6.03265E-05
"""

PREDICTED = 170e-9


def row(name):
    rows = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows[name]


def write_run(folder, text):
    (folder / "run.log").write_text(text)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_IB": "11n"}


def stub(gm=PREDICTED, slope=1.25):
    def predict(ib, corner, temp):
        return gm, slope
    return predict


def printed(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)]


# Read the deck's output

def test_gm_of_every_output_is_read():
    assert post.read_gm(DECK_OUTPUT) == {"outp1": 165.765, "outp2": 165.764, "outn1": 165.764, "outn2": 165.764}


@pytest.mark.parametrize("text", [
    DECK_OUTPUT.replace("gm_outp2_ns = 165.764", "gm_outp2_ns = 16.5.764"),
    DECK_OUTPUT.replace("gm_outn1_ns = 165.764", "gm_outn1_ns = "),
    DECK_OUTPUT.replace("gm_outn2_ns = 165.764", "gm_outn2_ns = nan"),
    DECK_OUTPUT.replace("gm_outp1_ns = 165.765", "gm_outp1_ns = 165.765 nS"),
    DECK_OUTPUT + "gm_outp1_ns = 170.2\n",
])
def test_garbled_deck_output_fails(text):
    print("reading a garbled deck output")
    with pytest.raises(post.PostError):
        post.read_gm(text)


@pytest.mark.parametrize("output", post.OUTPUTS)
def test_missing_figure_fails(output):
    text = re.sub(rf"^gm_{output}_ns = .*\n", "", DECK_OUTPUT, flags=re.M)
    with pytest.raises(post.PostError, match=output):
        post.read_gm(text)


# Run the script's main

def test_error_of_every_output_is_printed(tmp_path, capsys):
    environment = write_run(tmp_path, DECK_OUTPUT)
    assert post.main(environment, stub()) == 0
    text = capsys.readouterr().out
    errors = printed(text, "gm_err_pct")
    assert len(errors) == 4
    assert errors[0] == pytest.approx(100 * (165.765e-9 / PREDICTED - 1), rel=1e-5)
    assert printed(text, "gm_err_outn2_pct") == [pytest.approx(100 * (165.764e-9 / PREDICTED - 1), rel=1e-5)]


def test_garbled_run_log_exits_with_1(tmp_path, capsys):
    environment = write_run(tmp_path, DECK_OUTPUT.replace("gm_outn1_ns = 165.764", "gm_outn1_ns = 1e-x"))
    assert post.main(environment, stub()) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_run_log_exits_with_1(tmp_path):
    environment = write_run(tmp_path, DECK_OUTPUT)
    (tmp_path / "run.log").unlink()
    assert post.main(environment, stub()) == 1


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_IB"])
def test_missing_condition_exits_with_1(name, tmp_path):
    environment = write_run(tmp_path, DECK_OUTPUT)
    del environment[name]
    assert post.main(environment, stub()) == 1


@pytest.mark.parametrize("temp", ["warm", "nan", "inf", "27C"])
def test_unreadable_temperature_exits_with_1(temp, tmp_path, capsys):
    environment = write_run(tmp_path, DECK_OUTPUT) | {"SIGNOFF_TEMP": temp}
    assert post.main(environment, stub()) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


@pytest.mark.parametrize("ib", ["11x", "abc", "", "-11n", "11", "1.1.1n"])
def test_garbled_bias_exits_with_1(ib, tmp_path, capsys):
    print(f"running with SIGNOFF_IB = {ib!r}")
    environment = write_run(tmp_path, DECK_OUTPUT) | {"SIGNOFF_IB": ib}
    assert post.main(environment, stub()) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_IB" in captured.err
    assert "gm_err_pct" not in captured.out


@pytest.mark.parametrize("ib", ["2n", "11n", "22nA", "1.1e-8"])
def test_readable_bias_is_passed_on(ib, tmp_path):
    seen = []

    def predict(bias, corner, temp):
        seen.append(bias)
        return PREDICTED, 1.25
    assert post.main(write_run(tmp_path, DECK_OUTPUT) | {"SIGNOFF_IB": ib}, predict) == 0
    assert seen == [ib]


def test_failed_prediction_exits_with_1(tmp_path, capsys):
    def predict(ib, corner, temp):
        raise post.SizingError("ngspice is not on the PATH")
    assert post.main(write_run(tmp_path, DECK_OUTPUT), predict) == 1
    assert "no prediction" in capsys.readouterr().err


@pytest.mark.parametrize("predicted", [0.0, -1e-9, math.nan])
def test_prediction_that_is_no_gm_exits_with_1(predicted, tmp_path):
    assert post.main(write_run(tmp_path, DECK_OUTPUT), stub(predicted)) == 1


def test_script_exits_with_1_on_a_garbled_bias(tmp_path):
    print("running the script with SIGNOFF_IB = 11x")
    environment = dict(os.environ) | write_run(tmp_path, DECK_OUTPUT) | {"SIGNOFF_IB": "11x"}
    done = subprocess.run([sys.executable, str(BENCHES / "mo_ota_post.py")], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_IB '11x' is not a current" in done.stderr
    assert done.stdout == ""


def test_script_exits_non_zero_on_a_garbled_log(tmp_path):
    print("running the script on a garbled run.log")
    environment = dict(os.environ) | write_run(tmp_path, "gm_outp1_ns = ???\n")
    done = subprocess.run([sys.executable, str(BENCHES / "mo_ota_post.py")], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "gm_err_pct" not in done.stdout


# Hold the errors against the gm row's band

@pytest.mark.parametrize("bound, step", [("max", 0.01), ("min", -0.01)])
def test_error_just_past_the_band(bound, step, tmp_path, capsys):
    limit = row("gm")[bound]
    measured = PREDICTED * (1 + (limit + step) / 100) * 1e9
    print(f"gm {measured:.4f} nS against a band edge of {limit} %")
    text = DECK_OUTPUT.replace("gm_outn2_ns = 165.764", f"gm_outn2_ns = {measured:.6f}")
    assert post.main(write_run(tmp_path, text), stub()) == 0
    error = printed(capsys.readouterr().out, "gm_err_outn2_pct")[0]
    assert error > row("gm")["max"] if bound == "max" else error < row("gm")["min"]


@pytest.mark.parametrize("bound, step", [("max", -0.01), ("min", 0.01)])
def test_error_just_inside_the_band(bound, step, tmp_path, capsys):
    limit = row("gm")[bound]
    measured = PREDICTED * (1 + (limit + step) / 100) * 1e9
    text = DECK_OUTPUT.replace("gm_outp1_ns = 165.765", f"gm_outp1_ns = {measured:.6f}")
    assert post.main(write_run(tmp_path, text), stub()) == 0
    error = printed(capsys.readouterr().out, "gm_err_outp1_pct")[0]
    assert row("gm")["min"] <= error <= row("gm")["max"]


@pytest.mark.parametrize("measured, predicted, expected", [(105.0, 100.0, 5.0), (95.0, 100.0, -5.0),
                                                           (100.0, 105.0, -4.7619), (100.0, 95.0, 5.2632)])
def test_error_is_measured_over_predicted(measured, predicted, expected):
    assert post.gm_error_pct(measured, predicted) == pytest.approx(expected, abs=1e-4)


# Run the deck on a stand-in bank

STAND_IN = """.subckt mo_ota vdd vss vcn vcp vct ib inp inn outp1 outp2 outn1 outn2
Vmid mid vss 0.7
Vsource s1 vss 0.3
Vtail t1 vss {tail}
Vdiode z vss 0.1
Vreference vdd x {drop}
Vdrain da1 vss 0.55
Vload la1 vss 1.0
Rbias ib vss {bias_ohm}
Bp1 vss outp1 I = {offset} + {amp[0]} * tanh((v(inp) - v(inn)) / {width[0]}) + {leak[0]} * v(common)
Bp2 vss outp2 I = {offset} + {amp[1]} * tanh((v(inp) - v(inn)) / {width[1]}) + {leak[1]} * v(common)
Bn1 vss outn1 I = {offset} - {amp[2]} * tanh((v(inp) - v(inn)) / {width[2]}) + {leak[2]} * v(common)
Bn2 vss outn2 I = {offset} - {amp[3]} * tanh((v(inp) - v(inn)) / {width[3]}) + {leak[3]} * v(common)
Bcommon common vss V = (v(inp) + v(inn)) / 2 - v(mid)
Rp1 outp1 mid {out_ohm}
Rp2 outp2 mid {out_ohm}
Rn1 outn1 mid {out_ohm}
Rn2 outn2 mid {out_ohm}
.ends
"""

IB = 11e-9
UT = 8.617333262e-5 * 300.15


def run_deck(tmp_path, amp=(IB,) * 4, width=(0.065,) * 4, offset=0.0, drop=0.55, bias_ohm=30e6, out_ohm=1e9,
             leak=(0.0,) * 4, tail=0.12):
    """Run the bench on a bank of ideal tanh outputs at tt, 27 C, and return its figures.

    leak is each output's current per volt of input common mode, and tail the first tail's drain, V."""
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the deck test needs PDK_ROOT and ngspice")
    body = DECK.read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
    cell = STAND_IN.format(amp=amp, width=width, offset=offset, drop=drop, bias_ohm=bias_ohm, out_ohm=out_ohm,
                           leak=leak, tail=tail)
    text = "\n".join(["* stand-in bank", model_header("tt"), ".temp 27", ".param vdd=1.2", cell, body,
                      f".param ib={IB}", ".end", ""])
    path = tmp_path / "bench.sp"
    path.write_text(text)
    print(f"running the deck on a stand-in bank in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-500:]
    assert not re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M), done.stdout[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


def test_deck_reads_an_ideal_bank(tmp_path):
    width = 0.065
    figures = run_deck(tmp_path, offset=0.2e-9, drop=0.5, bias_ohm=30e6, out_ohm=2e9)
    gm = IB / width
    assert figures["gm_ns"] == [pytest.approx(1e9 * gm, rel=1e-4)] * 4
    assert figures["gm_spread_pct"][0] == pytest.approx(0, abs=1e-3)
    assert figures["offset_pct"] == [pytest.approx(100 * 0.2e-9 / IB, rel=1e-3)] * 4
    assert figures["gout_pct"] == [pytest.approx(100 / (2e9 * gm), rel=1e-3)] * 4
    assert abs(figures["linear_mv"][0] - 1e3 * 0.1003 * width) <= 0.1 + 1e-6
    assert figures["full_scale_pct"] == [pytest.approx(100 * math.tanh(0.1 / width) + 100 * 0.2e-9 / IB, rel=1e-3)] * 2 \
        + [pytest.approx(100 * math.tanh(0.1 / width) - 100 * 0.2e-9 / IB, rel=1e-3)] * 2


@pytest.mark.parametrize("factor", [1.03, 0.97])
@pytest.mark.parametrize("outlier", [0, 3])
def test_deck_takes_the_widest_spread(outlier, factor, tmp_path):
    print(f"output {outlier + 1} at {factor} of the others' gm")
    amp = [IB] * 4
    amp[outlier] = factor * IB
    figures = run_deck(tmp_path, amp=tuple(amp))
    gms = [value / 0.065 for value in amp]
    mean = sum(gms) / 4
    expected = 100 * max(abs(gm / mean - 1) for gm in gms)
    assert figures["gm_spread_pct"][0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("narrow", [1, 2])
def test_deck_takes_the_narrowest_output(narrow, tmp_path):
    width = [0.065] * 4
    width[narrow] = 0.050
    figures = run_deck(tmp_path, amp=tuple(IB * value / 0.065 for value in width), width=tuple(width))
    assert abs(figures["linear_mv"][0] - 1e3 * 0.1003 * 0.050) <= 0.1 + 1e-6


@pytest.mark.parametrize("drop, bias_ohm", [(0.5, 20e6), (0.2, 40e6)])
def test_deck_takes_the_least_drive(drop, bias_ohm, tmp_path):
    figures = run_deck(tmp_path, drop=drop, bias_ohm=bias_ohm)
    expected = min(IB * bias_ohm, drop) / UT
    assert figures["drive_ut"][0] == pytest.approx(expected, rel=1e-4)
    assert figures["drive_ib_ut"][0] == pytest.approx(IB * bias_ohm / UT, rel=1e-4)
    assert figures["drive_x_ut"][0] == pytest.approx(drop / UT, rel=1e-4)


def leaks_for(percents):
    """Each output's common-mode current per volt, for a leak of so many percent of the stand-in's gm."""
    return tuple(value / 100 * IB / 0.065 for value in percents)


def test_deck_reads_the_leak_of_every_output(tmp_path):
    percents = (0.02, -0.04, 0.03, 0.01)
    figures = run_deck(tmp_path, leak=leaks_for(percents))
    print(f"leak figures {figures['leak_pct']}")
    for output, value in zip(post.OUTPUTS, percents):
        assert figures[f"leak_{output}_pct"] == [pytest.approx(abs(value), rel=1e-3)]
    assert figures["leak_pct"] == [pytest.approx(0.04, rel=1e-3)]
    assert figures["gm_ns"] == [pytest.approx(1e9 * IB / 0.065, rel=1e-4)] * 4


@pytest.mark.parametrize("high", [True, False], ids=["high-outlier", "low-outlier"])
@pytest.mark.parametrize("outlier", [0, 3])
def test_deck_takes_the_largest_leak(outlier, high, tmp_path):
    percents = [0.05] * 4
    percents[outlier] = 0.08 if high else 0.02
    print(f"output {outlier + 1} leaks {percents[outlier]} % against 0.05 % for the others")
    figures = run_deck(tmp_path, leak=leaks_for(percents))
    assert figures["leak_pct"] == [pytest.approx(max(percents), rel=1e-3)]


@pytest.mark.parametrize("scale, passed", [(1.01, False), (0.99, True)], ids=["past", "inside"])
def test_deck_leak_against_its_row(scale, passed, tmp_path):
    limit = row("leak")["max"]
    figures = run_deck(tmp_path, leak=leaks_for((0.0, 0.0, -scale * limit, 0.0)))
    print(f"leak {figures['leak_pct'][0]:.5g} % against at most {limit} %")
    assert (figures["leak_pct"][0] <= limit) is passed


@pytest.mark.parametrize("tail, expected", [(0.1, 0.1), (0.22, 0.08)], ids=["tail-least", "cascode-least"])
def test_deck_takes_the_least_tail_room(tail, expected, tmp_path):
    figures = run_deck(tmp_path, tail=tail)
    assert figures["tail_room_ut"] == [pytest.approx(expected / UT, rel=1e-4)]
    assert figures["tail_vds_ut"] == [pytest.approx(tail / UT, rel=1e-4)]
    assert figures["tail_cascode_room_ut"] == [pytest.approx((0.3 - tail) / UT, rel=1e-4)]
    assert figures["diode_cascode_room_ut"][0] == pytest.approx((IB * 30e6 - 0.1) / UT, rel=1e-4)


@pytest.mark.parametrize("tail, passed", [(4.01 * UT, True), (3.99 * UT, False)], ids=["inside", "past"])
def test_deck_tail_room_against_its_row(tail, passed, tmp_path):
    figures = run_deck(tmp_path, tail=tail)
    assert (figures["tail_room_ut"][0] >= row("tail_room")["min"]) is passed


# Compare one pair unit's slope factor with the whole input device's

def test_unit_deck_holds_the_sizing_device(tmp_path):
    deck = (BENCHES / "mo_ota_unit_n.sp").read_text()
    library = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    assert deck.count(library) == 1
    path = tmp_path / "unit_n.sp"
    path.write_text(deck.replace(library, model_header("tt") + "\n"))
    print("running the unit deck with the tt section written out")
    figures = spice.figures(spice.run(path), ["n_device", "n_unit", "unit_excess_pct"])
    print(figures)
    assert figures["n_device"] == pytest.approx(output_gm("11n", corner="tt", temp=27.0)[1], rel=1e-4)
    assert figures["unit_excess_pct"] == pytest.approx(100 * (figures["n_unit"] / figures["n_device"] - 1), abs=1e-3)
    assert figures["unit_excess_pct"] == pytest.approx(1.005, abs=0.01)
