# Command line of the mirror tile

import os
from pathlib import Path

import pytest

from bhiquad import cli

from conftest import EXACT, EXACT_ARGS, built, cli_env, gate_boxes, read_gds, run_cli, x_lines

ENDINGS = ("gds", "spice", "lef")


def command(*changes, **options):
    """The exact command with options replaced (a value of None drops the option) and raw words added."""
    words = list(EXACT_ARGS)
    for option, value in options.items():
        flag = "--" + option.replace("_", "-")
        if flag in words:
            index = words.index(flag)
            del words[index:index + 2]
        if value is not None:
            words += [flag, value]
    return ["tile", "mirror", *words, *changes]


def written(folder, name="mirror"):
    return sorted(path.name for path in folder.iterdir()) == sorted(f"{name}.{ending}" for ending in ENDINGS)


# Successful runs

def test_exact_command_writes_three_files(tmp_path):
    out = tmp_path / "out"
    run = run_cli(command("--out", str(out)))
    assert run.returncode == 0, run.stderr
    assert written(out)
    assert run.stdout.split() == [str(out / f"mirror.{ending}") for ending in ENDINGS]
    layout, top = read_gds(out / "mirror.gds")
    assert top.name == "mirror"
    assert len(x_lines((out / "mirror.spice").read_text())) == 10

    # Compare the gates with those of the library build, whose centroids test_mirror checks
    tile = built(**EXACT)
    tile.write(tmp_path / "library")
    library = read_gds(tmp_path / "library" / "mirror.gds")
    corners = [sorted((box.left, box.bottom, box.right, box.top) for box in gate_boxes(*cell))
               for cell in ((layout, top), library)]
    assert len(corners[0]) == 10
    assert corners[0] == corners[1]


def test_nfet_with_psub_ring(tmp_path):
    out = tmp_path / "nfet"
    run = run_cli(command("--out", str(out), dev="nfet_01v8_lvt", ring="psub", name="mirror_n"))
    assert run.returncode == 0, run.stderr
    assert written(out, "mirror_n")
    layout, top = read_gds(out / "mirror_n.gds")
    assert top.name == "mirror_n"
    assert not top.bbox().empty()
    deck = (out / "mirror_n.spice").read_text()
    assert ".subckt mirror_n vss in out1 out2 out3" in deck
    assert all(line["model"] == "sky130_fd_pr__nfet_01v8_lvt" for line in x_lines(deck))
    assert "MACRO mirror_n\n" in (out / "mirror_n.lef").read_text()


def test_length_of_one_micron_accepted(tmp_path):
    run = run_cli(command("--out", str(tmp_path), l="1.0"))
    assert run.returncode == 0, run.stderr
    assert written(tmp_path)


def test_default_out_is_the_current_folder(tmp_path):
    run = run_cli(command(), cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert written(tmp_path)


def test_kit_from_option(tmp_path):
    root = os.environ.get("PDK_ROOT", "")
    run = run_cli(command("--out", str(tmp_path), "--pdk-root", root, "--pdk", "sky130A"),
                  env=cli_env(PDK_ROOT=None, PDK=None))
    assert run.returncode == 0, run.stderr
    assert written(tmp_path)


# Refused runs: (id, words, environment changes, text the message must hold)

ERRORS = [
    ("unknown-device", command(dev="nfet_99", ring="psub"), {}, "--dev"),
    ("length-0.99", command(l="0.99"), {}, "--l"),
    ("length-20.01", command(l="20.01"), {}, "--l"),
    ("length-0", command(l="0"), {}, "--l"),
    ("width-0", command(w="0"), {}, "--w"),
    ("width-negative", command(w="-1"), {}, "--w"),
    ("width-small-unit", command(w="0.83"), {}, "--w"),
    ("width-large-unit", command(w="16.02"), {}, "--w"),
    ("width-garbled", command(w="two"), {}, "--w"),
    ("ratio-zero-term", command(ratio="1:0"), {}, "--ratio"),
    ("ratio-zero-first", command(ratio="0:1:1:1"), {}, "--ratio"),
    ("ratio-negative-term", command(ratio="1:-1"), {}, "--ratio"),
    ("ratio-negative-first", command("--ratio=-1:1", ratio=None), {}, "--ratio"),
    ("ratio-negative-word", command(ratio="-1:1"), {}, "--ratio"),
    ("ratio-trailing-colon", command(ratio="1:"), {}, "--ratio"),
    ("ratio-letters", command(ratio="a:b"), {}, "--ratio"),
    ("ratio-semicolon", command(ratio="1;1"), {}, "--ratio"),
    ("ratio-empty", command(ratio=""), {}, "--ratio"),
    ("ratio-too-many", command(ratio=":".join(["1"] * 27)), {}, "--ratio"),
    ("ring-unknown", command(ring="deepnwell"), {}, "--ring"),
    ("ring-psub-for-pfet", command(ring="psub"), {}, "--ring"),
    ("ring-nwell-for-nfet", command(dev="nfet_01v8_lvt", ring="nwell"), {}, "--ring"),
    ("dummies-negative", command(dummies="-1"), {}, "--dummies"),
    ("dummies-garbled", command(dummies="one"), {}, "--dummies"),
    ("pattern-unequal", command("--pattern", "AABB", ratio=None), {}, "--pattern"),
    ("pattern-lower-case", command("--pattern", "abba", ratio=None), {}, "--pattern"),
    ("pattern-two-rows", command("--pattern", "ABBA/BAAB", ratio=None), {}, "--pattern"),
    ("pattern-with-ratio", command("--pattern", "ABBA"), {}, "--pattern"),
    ("kit-root-empty", command(), {"PDK_ROOT": "EMPTY"}, "PDK_ROOT"),
    ("kit-root-unset", command(), {"PDK_ROOT": None}, "PDK_ROOT"),
    ("kit-wrong-name", command("--pdk", "nokit"), {}, "--pdk"),
    ("kit-wrong-environment", command(), {"PDK": "nokit"}, "nokit"),
]


def with_empty_root(changes, tmp_path):
    """Point an 'EMPTY' kit root at a fresh empty folder."""
    resolved = dict(changes)
    if resolved.get("PDK_ROOT") == "EMPTY":
        resolved["PDK_ROOT"] = str(tmp_path / "kit")
        (tmp_path / "kit").mkdir()
    return resolved


@pytest.mark.parametrize("words, changes, named", [case[1:] for case in ERRORS], ids=[case[0] for case in ERRORS])
def test_refused_into_empty_folder(words, changes, named, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    run = run_cli([*words, "--out", str(out)], env=cli_env(**with_empty_root(changes, tmp_path)))
    assert run.returncode == 2, run.stderr
    assert named in run.stderr
    assert "Traceback" not in run.stderr
    assert run.stdout == ""
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("words, changes, named", [case[1:] for case in ERRORS], ids=[case[0] for case in ERRORS])
def test_refused_without_making_the_folder(words, changes, named, tmp_path, monkeypatch, capsys):
    for key, value in with_empty_root(changes, tmp_path).items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)
    out = tmp_path / "missing" / "out"

    # Run the entry point in this process; argparse leaves through SystemExit
    try:
        status = cli.main([*words, "--out", str(out)])
    except SystemExit as leave:
        status = leave.code
    assert status == 2
    assert named in capsys.readouterr().err
    assert not (tmp_path / "missing").exists()


def test_refusal_begins_with_the_argument(tmp_path):
    run = run_cli(command("--out", str(tmp_path), l="0.99"))
    assert run.returncode == 2
    assert run.stderr.startswith("bhiquad: error: --l: ")


# Known misses

@pytest.mark.parametrize("name", ["a b", "a/b", ""])
def test_bad_name_refused(name, tmp_path):
    out = tmp_path / "out"
    run = run_cli(command("--out", str(out), name=name))
    assert run.returncode == 2, run.stderr
    assert "--name" in run.stderr
    assert not out.exists()


def test_missing_kit_root_blames_pdk_root(tmp_path):
    (tmp_path / "kit").mkdir()
    run = run_cli(command("--out", str(tmp_path / "out"), "--pdk-root", str(tmp_path / "kit")))
    assert run.returncode == 2
    assert run.stderr.startswith("bhiquad: error: --pdk-root: ")


# Output folder: every drawing command writes all three views or none

DRAWING = {
    "tile-mirror": (["tile", "mirror", *EXACT_ARGS], "mirror"),
    "tile-pair": (["tile", "pair"], "pair"),
    "tile-caps": (["tile", "caps", "--unit", "cap_mim_m3_1:2x2", "--count", "2+2"], "caps"),
    "build-mo-ota": (["build", "mo-ota"], "mo_ota"),
}


def contents(folder):
    """Every path under folder, relative to it."""
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def refused_out(run):
    print(run.stderr.strip())
    assert run.returncode == 2, run.stderr
    assert run.stderr.startswith("bhiquad: error: --out: ")
    assert "Traceback" not in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("words, stem", DRAWING.values(), ids=DRAWING.keys())
def test_out_that_is_a_file_refused(words, stem, tmp_path):
    target = tmp_path / "target"
    target.write_text("keep\n")
    refused_out(run_cli([*words, "--out", str(target)]))
    assert target.read_text() == "keep\n"
    assert contents(tmp_path) == ["target"]


@pytest.mark.parametrize("words, stem", DRAWING.values(), ids=DRAWING.keys())
def test_out_below_a_file_refused(words, stem, tmp_path):
    (tmp_path / "target").write_text("keep\n")
    refused_out(run_cli([*words, "--out", str(tmp_path / "target" / "views")]))
    assert contents(tmp_path) == ["target"]


@pytest.mark.parametrize("ending", ENDINGS)
@pytest.mark.parametrize("words, stem", DRAWING.values(), ids=DRAWING.keys())
def test_view_name_taken_by_a_folder_refused(words, stem, ending, tmp_path):
    (tmp_path / "d" / f"{stem}.{ending}").mkdir(parents=True)
    refused_out(run_cli([*words, "--out", str(tmp_path / "d")]))
    assert contents(tmp_path) == ["d", f"d/{stem}.{ending}"]


def test_views_written_again_over_their_files(tmp_path):
    for _ in range(2):
        run = run_cli(command("--out", str(tmp_path)))
        assert run.returncode == 0, run.stderr
    assert contents(tmp_path) == sorted(f"mirror.{ending}" for ending in ENDINGS)


def failing(monkeypatch, method, when):
    """Make a Path method raise OSError on the call that when(path, arguments) picks."""
    original = getattr(Path, method)

    def replaced(self, *args, **kwargs):
        if when(self, args):
            raise OSError(28, "No space left on device")
        return original(self, *args, **kwargs)

    monkeypatch.setattr(Path, method, replaced)


@pytest.mark.parametrize("method, when", [
    ("write_text", lambda path, args: path.suffix == ".lef"),
    ("replace", lambda path, args: path.name.startswith(".mirror.lef")),
    ("replace", lambda path, args: path.name.startswith(".mirror.spice")),
], ids=["lef-not-written", "lef-not-renamed", "spice-not-renamed"])
def test_failed_view_leaves_nothing(method, when, tmp_path, monkeypatch, capsys):
    failing(monkeypatch, method, when)
    out = tmp_path / "new" / "out"
    assert cli.main([*command(), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith("bhiquad: error: --out: views can't be written into ")
    assert "No space left on device" in error
    assert contents(tmp_path) == []


def test_failed_view_keeps_earlier_files_of_other_names(tmp_path, monkeypatch, capsys):
    (tmp_path / "notes.txt").write_text("keep\n")
    failing(monkeypatch, "write_text", lambda path, args: path.suffix == ".lef")
    assert cli.main([*command(), "--out", str(tmp_path)]) == 2
    assert contents(tmp_path) == ["notes.txt"]


def test_gds_that_klayout_cannot_write_leaves_nothing(tmp_path, capsys):
    # A folder in the way of the temporary GDS makes KLayout's writer fail
    blocker = tmp_path / f".mirror.gds.{os.getpid()}.part.gds"
    blocker.mkdir()
    assert cli.main([*command(), "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith("bhiquad: error: --out: views can't be written into ")
    assert contents(tmp_path) == [blocker.name]
