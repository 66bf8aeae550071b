# Shared fixtures of the obeyspec test suite

import contextlib
import io
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from obeyspec import cli, kit, ngspice

REPO_ROOT = Path(__file__).resolve().parent.parent
PMU = "specs/pmu.toml"


@pytest.fixture(scope="session")
def repo_root():
    """The repository's top folder (the one holding pyproject.toml)."""
    assert (REPO_ROOT / "pyproject.toml").is_file(), f"no pyproject.toml in {REPO_ROOT}"
    return REPO_ROOT


@pytest.fixture
def files_under():
    """Return the sorted relative paths of every file below a folder (none if it is absent)."""
    def listing(folder):
        folder = Path(folder)
        if not folder.exists():
            return []
        return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                      if not path.is_dir())
    return listing


@pytest.fixture
def report(capsys):
    """Print a line straight to the terminal, so measured values show during a -v run."""
    def say(text):
        with capsys.disabled():
            print(f"\n    {text}", end=" ")
    return say


@pytest.fixture(scope="session")
def size_spec(repo_root):
    """Run obeyspec size ref on a specification from the repository root, writing under
    folder; returns (status, stdout, stderr)."""
    def size(folder, spec_path):
        stdout, stderr = io.StringIO(), io.StringIO()
        with pytest.MonkeyPatch.context() as patch:
            patch.chdir(repo_root)
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                status = cli.main(["size", "ref", "--spec", str(spec_path), "--ratio", "8",
                                   "--out", str(folder), "--allow-miss"])
        return status, stdout.getvalue(), stderr.getvalue()
    return size


@pytest.fixture(scope="session")
def spec_copy(repo_root):
    """A copy of a specification (pmu's unless source names another) with some lines
    replaced, written into folder."""
    def write(folder, name, replacements, source=PMU):
        text = (repo_root / source).read_text()
        for old, new in replacements:
            assert old in text, old
            text = text.replace(old, new)
        path = Path(folder) / name
        path.write_text(text)
        return path
    return write


@pytest.fixture(scope="session")
def xschem_netlist(repo_root):
    """A cell's netlist from xschem as make netlists writes it, with root/xschem first on
    the library path."""
    def netlist(root, cell):
        assert shutil.which("xschem"), "xschem is not on the PATH"
        assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
        out = root / "netlist"
        out.mkdir(parents=True, exist_ok=True)
        (root / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(root / "xschem"),
                           HOME=str(root / "home"))
        run = subprocess.run(
            ["xschem", "--rcfile", str(repo_root / "xschem" / "xschemrc"), "-n", "-s", "-q",
             "-x", "--tcl", "set top_is_subckt 1", "-o", str(out), "-N", f"{cell}.spice",
             str(root / "xschem" / cell / f"{cell}.sch")],
            capture_output=True, text=True, timeout=300, env=environment)
        path = out / f"{cell}.spice"
        assert run.returncode == 0 and path.is_file(), f"xschem failed\n{run.stdout}\n{run.stderr}"
        text = path.read_text()
        assert "IS MISSING" not in text, f"xschem found no symbol for an instance of {cell}"
        return text
    return netlist


@pytest.fixture(scope="session")
def run_deck():
    """A bench deck as signoff would run it on a schematic: its title, the corner's model
    sections (a mismatch sample's with a seed), the temperature and supply, the netlist,
    then the rest of the deck. Returns the printed figures."""
    def run(netlist_text, deck_text, name, folder, corner="typ", temp=27, vdd=3.3, params="",
            expect=(), seed=None):
        body = deck_text.split("\n", 1)[1]
        sections = kit.corner_lines(kit.root(), corner)
        if seed is not None:
            # a mismatch sample takes each section's _mismatch twin, as signoff runs one
            sections = [line if "cornerDIO" in line else f"{line}_mismatch"
                        for line in sections] + [f".option seed={seed}"]
        lines = [f"* {name}"] + sections
        lines += [f".temp {temp}", f".param vdd={vdd} {params}", netlist_text, body]
        return ngspice.run("\n".join(lines), folder, name=f"{name}.cir", expect=expect,
                           osdi=kit.osdi_files(kit.root()))
    return run
