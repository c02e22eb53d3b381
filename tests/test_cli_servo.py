# Command line of the servo netlist

import pytest

from bhiquad import cli


def run(words, capsys):
    status = cli.main(["build", "servo", *words])
    return status, capsys.readouterr()


def test_writes_the_netlist(tmp_path, capsys):
    print("bhiquad build servo into an empty folder")
    status, output = run(["--cs", "600p", "--ib", "1.7n", "--out", str(tmp_path / "out")], capsys)
    assert status == 0
    path = tmp_path / "out" / "servo.spice"
    assert output.out.splitlines()[-1] == str(path)
    assert [item.name for item in (tmp_path / "out").iterdir()] == ["servo.spice"]
    assert ".subckt servo vdd vss vcm n3 ib ibo vct vs" in path.read_text()


@pytest.mark.parametrize("words, argument", [
    (["--cs", "600"], "--cs"), (["--cs", "6x"], "--cs"), (["--cs", "2.1n"], "--cs"),
    (["--ib", "0.4n"], "--ib"), (["--ib", "1n"], "--ib"), (["--name", "9s"], "--name"),
])
def test_bad_input_writes_nothing(words, argument, tmp_path, capsys):
    out = tmp_path / "out"
    status, output = run([*words, "--out", str(out)], capsys)
    print(output.err)
    assert status == 2
    assert output.err.startswith(f"bhiquad: error: {argument}")
    assert not out.exists()


def test_out_that_is_a_file_refused(tmp_path, capsys):
    target = tmp_path / "taken"
    target.write_text("")
    status, output = run(["--out", str(target)], capsys)
    assert status == 2 and output.err.startswith("bhiquad: error: --out")
    assert target.read_text() == ""


def test_netlist_name_taken_by_a_folder_refused(tmp_path, capsys):
    (tmp_path / "servo.spice").mkdir()
    status, output = run(["--out", str(tmp_path)], capsys)
    assert status == 2 and output.err.startswith("bhiquad: error: --out")
