# obeyspec verify: the checked inputs and the one signoff sim command, with no make or signoff run

import shlex
import tomllib

import pytest

from obeyspec import cli, verify

LIMITS = '''
[[corner]]
name = "typ"

[[corner]]
name = "slow"

[[corner]]
name = "fast"
'''
CONFIG = '''
include = "signoff/demo.limits.toml"

[library]
cells = ["core"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "bare"
layout = ""

[[bench]]
name = "op"
deck = "benches/core/op.sp"
cell = "core"
'''


# ---------------------------------------------------------------- helpers

@pytest.fixture
def runs(monkeypatch):
    """Record each command in place of running it; codes maps a program to its exit code."""
    done = []
    codes = {}

    def fake(words):
        done.append(list(words))
        return codes.get(words[0], 0)
    monkeypatch.setattr(verify, "run_subprocess", fake)
    fake.done, fake.codes = done, codes
    return fake


@pytest.fixture
def demo(tmp_path, monkeypatch):
    """A project root in tmp_path with signoff/demo.toml and its limits file."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def refused(arguments, runs, capsys):
    assert cli.main(arguments) == 2
    captured = capsys.readouterr()
    assert runs.done == [], runs.done
    assert captured.out == ""
    assert captured.err.startswith("obeyspec verify: "), captured.err
    return captured.err


def benches_of(config, cell):
    return [entry["name"] for entry in config["bench"] if entry.get("cell") == cell]


# ---------------------------------------------------------------- bad inputs

def test_unknown_cell(demo, runs, capsys, report):
    err = refused(["verify", "nosuch"], runs, capsys)
    report(err.strip())
    assert "nosuch" in err
    assert "core" in err


def test_no_configuration_folder(tmp_path, monkeypatch, runs, capsys):
    monkeypatch.chdir(tmp_path)
    assert "ref_pmu" in refused(["verify", "ref_pmu"], runs, capsys)


def test_cell_name_with_a_path(demo, runs, capsys):
    assert "../demo" in refused(["verify", "../demo"], runs, capsys)


def test_unknown_corner_names_the_known_ones(demo, runs, capsys, report):
    err = refused(["verify", "core", "--corners", "typ,hot"], runs, capsys)
    report(err.strip())
    assert "hot" in err
    assert "typ, slow, fast" in err


@pytest.mark.parametrize("corners", ["", "typ,,fast", "typ,typ"])
def test_garbled_corners(corners, demo, runs, capsys):
    refused(["verify", "core", "--corners", corners], runs, capsys)


@pytest.mark.parametrize("samples", ["4x0", "-1", "-3", "2.5", "", "1"])
def test_garbled_mc(samples, demo, runs, capsys, report):
    err = refused(["verify", "core", "--mc", samples], runs, capsys)
    report(err.strip())
    assert f"--mc {samples}" in err or f"--mc {samples!r}" in err


@pytest.mark.parametrize("seed", ["0", "-1", "x7", "1.5"])
def test_garbled_seed(seed, demo, runs, capsys):
    err = refused(["verify", "core", "--seed", seed], runs, capsys)
    assert f"--seed {seed}" in err or f"--seed {seed!r}" in err


def test_cell_without_benches(demo, runs, capsys, report):
    err = refused(["verify", "bare"], runs, capsys)
    report(err.strip())
    assert "bare" in err and "bench" in err


@pytest.mark.parametrize("first", ["demo", "other"])
def test_a_shared_cell_goes_to_the_configuration_that_benches_it(demo, first):
    # a second configuration lists core without benching it, in either file order
    other = CONFIG.replace('cells = ["core"]', 'cells = ["core", "more"]').split("[[bench]]")[0]
    benching, listing = ("demo", "zz") if first == "demo" else ("zz", "demo")
    (demo / "signoff" / f"{listing}.toml").write_text(other)
    (demo / "signoff" / f"{benching}.toml").write_text(CONFIG)
    (demo / "signoff" / "zz.limits.toml").write_text(LIMITS)
    _, sim = verify.plan("core")
    assert sim[2] == f"signoff/{benching}.toml"


def test_a_shared_cell_that_two_configurations_bench_is_refused(demo, runs, capsys):
    (demo / "signoff" / "zz.toml").write_text(CONFIG)
    assert "unclear" in refused(["verify", "core"], runs, capsys)


def test_missing_include(demo, runs, capsys):
    (demo / "signoff" / "demo.limits.toml").unlink()
    assert "demo.limits.toml" in refused(["verify", "core"], runs, capsys)


def test_mc_zero_is_taken(demo):
    _, sim = verify.plan("core", samples_text="0")
    assert sim[sim.index("--samples") + 1] == "0"


def test_options_left_to_the_rows():
    config = {"library": {"layout": "x.gds"}, "bench": [{"name": "op", "cell": "core"}]}
    assert verify.sim_command("signoff/core.toml", config, "core") == \
        ["signoff", "sim", "signoff/core.toml", "op"]


# ---------------------------------------------------------------- the command of the repository's cells

def test_ref_pmu_command(repo_root, monkeypatch, runs, capsys, report):
    monkeypatch.chdir(repo_root)
    config = tomllib.loads((repo_root / "signoff" / "ref_pmu.toml").read_text())
    schematic = any(entry.get("name") == "ref_pmu" and entry.get("layout") == ""
                    for entry in config["cell"])
    expected = ["signoff", "sim", "signoff/ref_pmu.toml", *benches_of(config, "ref_pmu"),
                "--corner", "typ,slow,fast", "--samples", "4", "--seed", "7"]
    expected += ["--schematic"] * schematic
    assert cli.main(["verify", "ref_pmu", "--corners", "typ,slow,fast", "--mc", "4",
                     "--seed", "7"]) == 0
    # ref_pmu is laid out, and signoff reads the project's own extraction of it
    assert runs.done == [["make", "netlists", "gds", "extracted"], expected]
    out = capsys.readouterr().out
    assert out.splitlines() == ["make netlists gds extracted", shlex.join(expected)]
    report(shlex.join(expected))


def test_hbt_array_command(repo_root, monkeypatch, runs, capsys, report):
    monkeypatch.chdir(repo_root)
    config = tomllib.loads((repo_root / "signoff" / "ref_pmu.toml").read_text())
    assert cli.main(["verify", "hbt_array", "--corners", "typ", "--mc", "0", "--seed", "1"]) == 0
    sim = runs.done[-1]
    assert capsys.readouterr().out.splitlines() == ["make netlists gds", shlex.join(sim)]
    report(shlex.join(sim))
    assert sim == ["signoff", "sim", "signoff/ref_pmu.toml", *benches_of(config, "hbt_array"),
                   "--corner", "typ", "--samples", "0", "--seed", "1"]
    assert "dvbe" in sim


# ---------------------------------------------------------------- exit codes

@pytest.mark.parametrize("code", [0, 1, 3])
def test_signoff_exit_code_passes_through(code, demo, runs, capsys):
    runs.codes["signoff"] = code
    assert cli.main(["verify", "core", "--corners", "typ,slow", "--mc", "2", "--seed", "5"]) == code
    assert [words[0] for words in runs.done] == ["make", "signoff"]
    assert capsys.readouterr().err == ""


def test_failing_make_stops_before_signoff(demo, runs, capsys, report):
    runs.codes["make"] = 2
    assert cli.main(["verify", "core"]) == 2
    assert runs.done == [["make", "netlists", "gds"]]
    captured = capsys.readouterr()
    report(captured.err.strip())
    assert captured.out.splitlines() == ["make netlists gds"]
    assert "make netlists" in captured.err and "signoff was not run" in captured.err


def test_schematic_while_the_cell_has_no_layout(demo):
    config = verify.load("signoff/demo.toml")
    assert verify.has_layout(config, "core")
    assert not verify.has_layout(config, "bare")
    config["library"]["layout"] = ""
    assert verify.sim_command("signoff/demo.toml", config, "core")[-1] == "--schematic"


def test_the_build_follows_the_library_and_the_cells_entry():
    config = {"library": {"layout": "x.gds", "extracted": "x.spice"},
              "cell": [{"name": "bare", "layout": "", "extracted": ""}]}
    assert verify.build_command(config, "core") == ["make", "netlists", "gds", "extracted"]
    assert verify.build_command(config, "bare") == ["make", "netlists"]
