# ngspice runner and figure reader

import shutil
from pathlib import Path

import pytest

from bhiquad import spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"

OUTPUT = """
Circuit: * Divider with two figures
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout = 0.75
iout_ma = 2.5E-01
Note: Simulation executed from .control section
"""


def copied(name, folder):
    """A deck of tests/cases/spice copied into the test's folder, so that its log lands there."""
    path = Path(folder) / name
    shutil.copy(CASES / name, path)
    return path


def fake_ngspice(folder, body):
    """An ngspice on a PATH of its own that runs a shell body instead of a simulation."""
    folder = Path(folder) / "bin"
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    return str(folder)


# Run decks

def test_figures_of_a_deck(tmp_path):
    print("running the divider deck")
    text = spice.run(copied("divider.sp", tmp_path))
    assert spice.figures(text, ["vout", "iout_ma"]) == {"vout": pytest.approx(0.75), "iout_ma": pytest.approx(0.25)}
    assert "vout = " in (tmp_path / "divider.log").read_text()


def test_deck_from_text_without_a_log(tmp_path):
    text = spice.run_text((CASES / "divider.sp").read_text(), tmp_path, "written", log=False)
    assert spice.figures(text, ["vout"])["vout"] == pytest.approx(0.75)
    assert (tmp_path / "written.sp").is_file()
    assert not (tmp_path / "written.log").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.run(copied("divider.sp", tmp_path))


def test_error_in_the_control_block_fails(tmp_path):
    print("running a deck that reads a missing node; ngspice exits with 0")
    with pytest.raises(spice.SpiceError, match="control_error.sp reported an error"):
        spice.run(copied("control_error.sp", tmp_path))


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="reported an error"):
        spice.run(copied("failed_measure.sp", tmp_path))


def test_netlist_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(copied("bad_element.sp", tmp_path))
    assert "could not find" in (tmp_path / "bad_element.log").read_text()


def test_time_out_fails(tmp_path):
    print("running a deck that cannot finish within 2 s")
    with pytest.raises(spice.SpiceError, match="did not finish within 2 s"):
        spice.run(copied("slow.sp", tmp_path), timeout=2)


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'x = 1'\nexit 3"))
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run_text("* empty\n.end\n", tmp_path, "empty")


def test_ngspice_runs_on_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    monkeypatch.setenv("OMP_THREAD_LIMIT", "4")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'echo "threads = $OMP_NUM_THREADS"\necho "limit = $OMP_THREAD_LIMIT"'))
    text = spice.run_text("* empty\n.end\n", tmp_path, "empty")
    assert spice.figures(text, ["threads", "limit"]) == {"threads": 1, "limit": 1}


# Find ngspice's error messages

def test_errors_found_and_warnings_ignored():
    text = ("Note: Starting dynamic gmin stepping\nWarning: source stepping failed\n"
            "Error: no such vector v(n9)\ndoAnalyses: TRAN:  Timestep too small\n"
            "tran simulation(s) aborted\n meas dc x when v(1)=5 failed!\n")
    assert spice.tool_errors(text) == ["Error: no such vector v(n9)", "doAnalyses: TRAN:  Timestep too small",
                                       "tran simulation(s) aborted", "meas dc x when v(1)=5 failed!"]
    assert spice.tool_errors("Note: Transient op finished successfully\n") == []


# Read figures

def test_padded_and_signed_figures_read():
    text = OUTPUT + "  gain =  -3.5e+02  \nlevel = .5\n"
    assert spice.figures(text, ["gain", "level"]) == {"gain": -350.0, "level": 0.5}


@pytest.mark.parametrize("name", ["vout", "iout_ma"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(spice.SpiceError, match=f"{name}: expected one value, found 0"):
        spice.figures(text, ["vout", "iout_ma"])


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-inf", "0.7.5", "", "0.75 V", "1_0", "$&vout", "0x1"])
def test_garbled_figure_fails(value):
    print(f"reading vout = {value!r}")
    with pytest.raises(spice.SpiceError, match="vout"):
        spice.figures(OUTPUT.replace("vout = 0.75", f"vout = {value}"), ["vout", "iout_ma"])


def test_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="vout: expected one value, found 2"):
        spice.figures(OUTPUT + "vout = 0.75\n", ["vout"])


def test_figures_not_asked_for_are_left_alone():
    assert spice.figures(OUTPUT + "other = garbled\nother = 2\n", ["vout"]) == {"vout": 0.75}


def test_repeated_figures_kept_in_order():
    assert spice.printed("gm = 1\nx = 2\ngm = 3\n")["gm"] == ["1", "3"]
