# The obeyspec command line

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obeyspec import cli

CELL_FILES = ("xschem/hbt_array/hbt_array.sch",
              "xschem/hbt_array/hbt_array.sym",
              "layout/hbt_array/placement.tcl")


def run_module(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "obeyspec", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


def names_value(message, value):
    return re.search(rf"(?<![\w.-]){re.escape(value)}(?![\w.])", message) is not None


def wrote_lines(out, stdout):
    return [line for line in stdout.splitlines() if line.strip()] == \
        [f"wrote {Path(out) / name}" for name in CELL_FILES]


# ---------------------------------------------------------------- array

def test_array_as_a_subprocess(tmp_path, files_under):
    out = tmp_path / "out"
    result = run_module("array", "--side", "2", "--out", str(out), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert wrote_lines(out, result.stdout), result.stdout
    assert files_under(out) == sorted(CELL_FILES)
    for name in CELL_FILES:
        assert "obeyspec array --side 2" in (out / name).read_text().splitlines()[0]


def test_array_through_the_console_script(tmp_path, files_under):
    script = shutil.which("obeyspec", path=str(Path(sys.executable).parent))
    assert script, f"no obeyspec script beside {sys.executable}; is the package installed?"
    out = tmp_path / "out"
    result = subprocess.run([script, "array", "--side", "2", "--out", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert wrote_lines(out, result.stdout), result.stdout
    assert files_under(out) == sorted(CELL_FILES)


def test_array_through_main(tmp_path, capsys, files_under):
    out = tmp_path / "out"
    assert cli.main(["array", "--side", "2", "--out", str(out)]) == 0
    captured = capsys.readouterr()
    assert wrote_lines(out, captured.out), captured.out
    assert captured.err == ""
    assert files_under(out) == sorted(CELL_FILES)


BAD_SIDES = ["0", "-3", "2.5", "x"]


@pytest.mark.parametrize("side", BAD_SIDES)
def test_bad_side_as_a_subprocess(side, tmp_path, files_under):
    out = tmp_path / "out"
    out.mkdir()
    result = run_module("array", "--side", side, "--out", str(out), cwd=tmp_path)
    assert result.returncode != 0
    assert names_value(result.stderr, side), result.stderr
    assert "wrote" not in result.stdout
    assert files_under(out) == []


@pytest.mark.parametrize("side", BAD_SIDES)
def test_bad_side_through_main(side, tmp_path, capsys, files_under):
    out = tmp_path / "out"
    out.mkdir()
    assert cli.main(["array", "--side", side, "--out", str(out)]) != 0
    captured = capsys.readouterr()
    assert names_value(captured.err, side), captured.err
    assert captured.out == ""
    assert files_under(out) == []


# ---------------------------------------------------------------- commands of later issues

PLANNED = [
    ["size", "bias", "--from", "ref_pmu"],
]


@pytest.mark.parametrize("arguments", PLANNED, ids=lambda a: a[0])
def test_planned_command_as_a_subprocess(arguments, tmp_path, files_under):
    result = run_module(*arguments, cwd=tmp_path)
    assert result.returncode != 0
    assert "not built yet" in result.stderr
    assert result.stdout == ""
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("arguments", PLANNED, ids=lambda a: a[0])
def test_planned_command_through_main(arguments, capsys):
    assert cli.main(arguments) != 0
    captured = capsys.readouterr()
    assert "not built yet" in captured.err
    assert captured.out == ""


# ---------------------------------------------------------------- no arguments

def test_no_arguments_as_a_subprocess(tmp_path):
    result = run_module(cwd=tmp_path)
    assert result.returncode != 0
    assert "usage" in result.stderr.lower()


def test_no_arguments_through_main(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main([])
    assert caught.value.code not in (0, None)
    assert "usage" in capsys.readouterr().err.lower()


def test_array_without_side_fails(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["array"])
    assert caught.value.code not in (0, None)
    assert "--side" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, option", [
    (["size", "ref", "--spec", "specs/pmu.toml"], "--ratio"),
    (["size", "ref", "--ratio", "8"], "--spec"),
], ids=["no ratio", "no spec"])
def test_size_ref_without_a_required_option_fails(arguments, option, tmp_path, monkeypatch,
                                                  capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as caught:
        cli.main(arguments)
    assert caught.value.code == 2
    assert option in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments", [["size", "bias", "--ptat", "4x1u"]],
                         ids=lambda a: a[0])
def test_planned_command_with_an_option_first(arguments, tmp_path):
    result = run_module(*arguments, cwd=tmp_path)
    assert result.returncode != 0
    assert "not built yet" in result.stderr, result.stderr


def test_out_on_a_file_fails_cleanly(tmp_path):
    # an --out that names a file cannot hold the views
    blocker = tmp_path / "a_file"
    blocker.write_text("not a folder\n")
    result = run_module("array", "--side", "1", "--out", str(blocker), cwd=tmp_path)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert "obeyspec array:" in result.stderr
