# Servo loop on node 3

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "servo_loop.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("servo_loop", SCRIPT)
servo_loop = importlib.util.module_from_spec(spec)
sys.modules["servo_loop"] = servo_loop
spec.loader.exec_module(servo_loop)

# tt, 27 C at the 5 kHz bias, from the tables of benches/servo_loop.py. The impedance is taken
# without the clamp to save a minute, and the clamp moves the corner by under 0.1 %.
TABLE_CORNER_HZ = 87.79
TABLE_DAMPING = 0.790
TABLE_STEP_MS = 41.81
# Repeated runs agree to 1e-4, so the tolerance only leaves room for another ngspice build
TABLE_TOLERANCE = 0.03

# Figures of the 5 kHz runs, for the cases that need no simulation
FIGURES = {"ib_na": 10.1, "g_ns": 157.293, "f0_hz": 5006.79, "gi_ns": 9.43879, "gp_ns": 6.46632,
           "go_ns": 160.036, "c3_pf": 5.0, "cvs_pf": 644.425, "cn3_pf": 0.956325, "cunit_pf": 7.21941,
           "rest_mv": 0.482, "zpeak_gohm": 0.192537, "fc_hz": 87.7875, "flo_hz": 46.3534, "fhi_hz": 158.523,
           "gi_ratio": 0.824693, "gi_phase": -0.36192, "go_ratio": 1.0, "go_phase": -0.00046, "gp_ratio": 1.00438}
TRANSIENT = {"ib_na": 10.1, "stop_ms": 300.0, "rest_mv": 0.482, "rest_step_mv": 0.534, "rest_vs_mv": 0.022,
             "rest_vs_step_mv": 26.36, "edge_high_mv": 60.0, "edge_low_mv": -40.0, "gap_low_mv": 35.0,
             "gap_high_mv": 5.0, "return_low_ms": 36.46, "return_high_ms": 79.05, "return_step_ms": 41.88,
             "end_low_mv": 2e-5, "end_high_mv": 3e-5, "end_step_mv": 3e-6, "peak_low_mv": 460.0,
             "peak_high_mv": 514.0, "peak_step_mv": 425.0}
UNITS = 89


def printed(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


# The loop with the kit's models

@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    print("running benches/servo_ac.sp at tt, 27 C, 10.1 nA, without the clamp")
    job = servo_loop.Job("ac", servo_loop.BIAS_5K, clamp=False)
    figures, wall = servo_loop.run_job(job, tmp_path_factory.mktemp("servo_ac"))
    print(f"corner {figures['fc_hz']:.4g} Hz in {wall:.0f} s")
    return figures


def test_corner_against_hand(loop):
    corner, _ = servo_loop.hand_loop(loop, UNITS)
    lagged, _ = servo_loop.hand_loop_lagged(loop, UNITS)
    print(f"corner {loop['fc_hz']:.4g} Hz, hand {corner:.4g} Hz, with the mirror's lag {lagged:.4g} Hz")
    assert servo_loop.within(loop["fc_hz"] / corner, servo_loop.CORNER_BAND)
    assert servo_loop.within(loop["fc_hz"] / lagged, servo_loop.LAG_BAND)
    assert loop["fc_hz"] == pytest.approx(TABLE_CORNER_HZ, rel=TABLE_TOLERANCE)


def test_damping_against_hand(loop):
    _, damping = servo_loop.hand_loop(loop, UNITS)
    _, lagged = servo_loop.hand_loop_lagged(loop, UNITS)
    height, width = servo_loop.measured_damping(loop)
    print(f"damping {height:.3f} (height), {width:.3f} (width), hand {damping:.3f}, with the lag {lagged:.3f}")
    assert servo_loop.within(height / damping, servo_loop.DAMPING_BAND)
    assert servo_loop.within(height / lagged, servo_loop.LAG_BAND)
    assert height == pytest.approx(TABLE_DAMPING, rel=TABLE_TOLERANCE)


def test_capacitor_from_units_matches_the_node(loop):
    print(f"Cs {UNITS * loop['cunit_pf']:.4g} pF from units, {loop['cvs_pf']:.4g} pF on vs")
    assert UNITS * loop["cunit_pf"] == pytest.approx(loop["cvs_pf"], rel=0.01)


def test_step_return_matches_the_table(tmp_path):
    print("running benches/servo_tran.sp at tt, 27 C, 10.1 nA for 60 ms, without the clamp")
    job = servo_loop.Job("tran", servo_loop.BIAS_5K, clamp=False, stop=0.06)
    figures, wall = servo_loop.run_job(job, tmp_path, starts=("step",))
    print(f"step returns in {figures['return_step_ms']:.4g} ms ({wall:.0f} s)")
    assert figures["return_step_ms"] == pytest.approx(TABLE_STEP_MS, rel=TABLE_TOLERANCE)


# A deck with a figure removed or garbled makes the runner fail

@pytest.mark.parametrize("case", ["servo_loop_missing.sp", "servo_loop_garbled.sp"])
def test_bad_deck_fails_the_runner(case, tmp_path, monkeypatch, capsys):
    print(f"running {case} through the runner")
    monkeypatch.setattr(servo_loop, "DECKS", {"ac": CASES / case})
    monkeypatch.setattr(servo_loop, "jobs", lambda **options: [servo_loop.Job("ac", servo_loop.BIAS_5K)])
    assert servo_loop.main(["--out", str(tmp_path), "--quick"]) == 1
    assert "fc_hz" in capsys.readouterr().err


def test_missing_deck_fails(tmp_path):
    with pytest.raises(servo_loop.LoopError, match="no deck"):
        servo_loop.run_job(servo_loop.Job("ac", servo_loop.BIAS_5K), tmp_path, deck_path=tmp_path / "absent.sp")


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(servo_loop.LoopError, match="kit models"):
        servo_loop.run_job(servo_loop.Job("ac", servo_loop.BIAS_5K), tmp_path)


@pytest.mark.parametrize("name, word", [("fc_hz", "abc"), ("zpeak_gohm", "0"), ("fc_hz", "200"),
                                        ("cunit_pf", "nan")])
def test_garbled_loop_figures_fail(name, word):
    with pytest.raises(servo_loop.LoopError, match=name if name != "fc_hz" or word == "abc" else "edges"):
        servo_loop.read_ac(printed(dict(FIGURES, **{name: word})), "deck")


def test_repeated_figure_fails():
    with pytest.raises(servo_loop.LoopError, match="gi_ns"):
        servo_loop.read_ac(printed(FIGURES) + "gi_ns = 9.4\n", "deck")


@pytest.mark.parametrize("end, returns", [(0.999, True), (1.0, False), (-0.1, False)])
def test_start_must_end_inside_the_band(end, returns):
    text = printed(dict(TRANSIENT, end_high_mv=end))
    if returns:
        assert servo_loop.read_tran(text, "deck")["end_high_mv"] == end
    else:
        with pytest.raises(servo_loop.LoopError, match="high start"):
            servo_loop.read_tran(text, "deck")


def test_return_at_the_stop_fails():
    with pytest.raises(servo_loop.LoopError, match="return_low_ms"):
        servo_loop.read_tran(printed(dict(TRANSIENT, return_low_ms=300.0)), "deck")


def test_deck_without_its_parameter_fails():
    with pytest.raises(servo_loop.LoopError, match="ib"):
        servo_loop.deck_text(servo_loop.Job("ac", 1e-8), "* title\n.param vcm=0.7\n.end\n", "servo.spice", "")


def test_netlist_units():
    assert servo_loop.capacitor_units(servo_loop.servo_netlist(False)) == UNITS
    with pytest.raises(servo_loop.LoopError, match="no capacitor"):
        servo_loop.capacitor_units("Xcs1 vss vs_other vss vss nfet\n")


# The hand figures and their bands

def test_hand_loop_by_formula():
    corner, damping = servo_loop.hand_loop(FIGURES, UNITS)
    node, servo = 5.956325e-12, UNITS * 7.21941e-12
    omega = (9.43879e-9 * 160.036e-9 / (node * servo)) ** 0.5
    assert corner == pytest.approx(omega / (2 * 3.141592653589793), rel=1e-9)
    assert damping == pytest.approx(6.46632e-9 / (2 * omega * node), rel=1e-9)


@pytest.mark.parametrize("name, factor", [("gi_ns", 2), ("gi_ns", 0.5), ("go_ns", 2), ("go_ns", 0.5),
                                          ("cunit_pf", 2), ("cunit_pf", 0.5)])
def test_corner_band_catches_a_factor_of_two(name, factor):
    corner, _ = servo_loop.hand_loop(dict(FIGURES, **{name: FIGURES[name] * factor}), UNITS)
    assert servo_loop.within(FIGURES["fc_hz"] / servo_loop.hand_loop(FIGURES, UNITS)[0], servo_loop.CORNER_BAND)
    assert not servo_loop.within(FIGURES["fc_hz"] / corner, servo_loop.CORNER_BAND)


@pytest.mark.parametrize("changes", [{"gp_ns": 2 * 6.46632}, {"gp_ns": 6.46632 / 2},
                                     {"gp_ns": 160.036, "go_ns": 6.46632}])
def test_damping_band_catches_gp_doubled_halved_or_swapped(changes):
    height, _ = servo_loop.measured_damping(FIGURES)
    _, damping = servo_loop.hand_loop(dict(FIGURES, **changes), UNITS)
    assert not servo_loop.within(height / damping, servo_loop.DAMPING_BAND)


@pytest.mark.parametrize("value, inside", [(0.80, True), (0.80 * (1 - 1e-9), False), (1.15, True),
                                           (1.15 * (1 + 1e-9), False)])
def test_band_edges(value, inside):
    assert servo_loop.within(value, servo_loop.CORNER_BAND) is inside


def test_hand_return_by_formula():
    hand = servo_loop.hand_return(FIGURES, UNITS, TRANSIENT, "high", clamp=True)
    height, _ = servo_loop.measured_damping(FIGURES)
    slew = UNITS * 7.21941e-12 * (60.0 - 0.022) * 1e-3 / (10.1e-9 * 2 / 29)
    settle = 3 / (height * 2 * 3.141592653589793 * FIGURES["fc_hz"])
    assert hand == pytest.approx(1e3 * (slew + settle), rel=1e-9)
    assert servo_loop.slew_distance(TRANSIENT, "high", clamp=False) == pytest.approx(0.5 - 0.022e-3)
    assert servo_loop.slew_distance(TRANSIENT, "low", clamp=False) == pytest.approx(0.7 + 0.022e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_one_miss_fails_the_runner_in_either_order(order, monkeypatch, tmp_path):
    good = servo_loop.Job("ac", servo_loop.BIAS_5K)
    bad = servo_loop.Job("ac", servo_loop.BIAS_HIGH)
    results = {good: (FIGURES, 1.0), bad: (dict(FIGURES, fc_hz=FIGURES["fc_hz"] * 1.5, fhi_hz=200.0), 1.0)}
    results = dict(list(results.items())[::order])
    monkeypatch.setattr(servo_loop, "run_all", lambda *args, **options: (results, []))
    assert servo_loop.main(["--out", str(tmp_path)]) == 1
    monkeypatch.setattr(servo_loop, "run_all", lambda *args, **options: ({good: (FIGURES, 1.0)}, []))
    assert servo_loop.main(["--out", str(tmp_path)]) == 0


@pytest.mark.parametrize("gap, carried", [(29.98, True), (29.99, False), (58.0, False)])
def test_clamp_start_past_its_edge_is_not_compared(gap, carried):
    transient = dict(TRANSIENT, gap_high_mv=gap)
    assert servo_loop.carried_past_edge(transient, "high") is carried
    job = servo_loop.Job("tran", servo_loop.BIAS_5K, clamp=True)
    names = [name for name, _, _ in servo_loop.checks({servo_loop.Job("ac", servo_loop.BIAS_5K): FIGURES},
                                                       {job: transient}, UNITS)]
    assert (f"{job.name} return_high" in names) is not carried
