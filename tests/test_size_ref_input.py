# Inputs of obeyspec size ref, and the runs that must write nothing

import contextlib
import io
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from obeyspec import cli, reference, spec

PMU = "specs/pmu.toml"
SENSOR = "specs/sensor.toml"
DEVICE_DATA = "tests/cases/npn13G2.toml"
COMMAND = "obeyspec size ref --spec specs/pmu.toml --ratio 8"
CELL_VIEWS = ("design/ref_pmu.toml",
              "xschem/ref_pmu/ref_pmu.sch",
              "xschem/ref_pmu/ref_pmu.sym",
              "layout/ref_pmu/params.tcl",
              "xschem/ref_pmu_res/ref_pmu_res.sch",
              "xschem/ref_pmu_res/ref_pmu_res.sym",
              "layout/ref_pmu_res/params.tcl")
BENCH_VIEWS = tuple(f"benches/ref_pmu/{name}.sp"
                    for name in ("op", "tc", "psrr", "startup", "startup_cycle", "line", "noise",
                                 "loop", "startup_sweep"))
ARRAY_VIEWS = ("xschem/hbt_array/hbt_array.sch",
               "xschem/hbt_array/hbt_array.sym",
               "layout/hbt_array/placement.tcl")
OLD_DESIGN = "# an earlier design\n"


# ---------------------------------------------------------------- helpers

def run_command(arguments, capsys):
    status = cli.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def edited(source, folder, name, old, new):
    """A copy of source with one piece of text replaced, refused if the piece is absent."""
    text = Path(source).read_text()
    assert old in text, f"{source} no longer holds {old!r}; update this test"
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture
def inputs(tmp_path_factory):
    """A folder for edited copies of the specification and the device file."""
    return tmp_path_factory.mktemp("inputs")


@pytest.fixture
def out(tmp_path, monkeypatch):
    """The folder to write into, also made the working folder so that a stray write shows."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def arguments(repo_root, out, spec=None, device_data=None, extra=()):
    # pass absolute inputs, since the working folder is the empty output folder
    return ["size", "ref", "--spec", str(spec or repo_root / PMU), "--ratio", "8",
            "--device-data", str(device_data or repo_root / DEVICE_DATA),
            "--out", str(out), *extra]


def check_refused(result, words, out, files_under, written=()):
    status, stdout, stderr = result
    assert status == 2, f"exit {status}\n{stdout}\n{stderr}"
    for word in words:
        assert word in stderr, stderr
    assert "Traceback" not in stderr, stderr
    assert "wrote" not in stdout, stdout
    assert files_under(out) == sorted(written)


# ---------------------------------------------------------------- the specification

def test_a_missing_specification_is_named(repo_root, inputs, out, capsys, files_under):
    spec = inputs / "absent.toml"
    result = run_command(arguments(repo_root, out, spec=spec), capsys)
    check_refused(result, [str(spec), "no such file"], out, files_under)


SPEC_EDITS = {
    "garbled": ("vref = 0.6", "vref = = 0.6", "not valid TOML"),
    "nokit": ('kit = "ihp-sg13g2"', 'kit = "nokit"', "'nokit'"),
    "unknown key": ("vref = 0.6\n", "vref = 0.6\ncolour = \"red\"\n",
                    "colour is not a known key"),
    "unknown row key": ("tc_ppm_per_c = { max = 100 }", "tc_ppm_per_c = { max = 100, typ = 50 }",
                        "rows.tc_ppm_per_c.typ is not a known key"),
    "missing key": ("vref = 0.6\n", "", "vref is missing"),
    "missing row": ("psrr_db = {", "# psrr_db = {", "rows.psrr_db is missing"),
    "supply min above max": ("min = 3.0\nnominal = 3.3\nmax = 3.6",
                             "min = 3.6\nnominal = 3.3\nmax = 3.0", "supply.min (3.6)"),
    "vref above the supply": ("vref = 0.6", "vref = 4.0", "vref (4)"),
    "vref below 0": ("vref = 0.6", "vref = -0.6", "vref (-0.6)"),
}


@pytest.mark.parametrize("case", SPEC_EDITS)
def test_a_bad_specification_is_named(case, repo_root, inputs, out, capsys, files_under):
    old, new, words = SPEC_EDITS[case]
    spec = edited(repo_root / PMU, inputs, "pmu.toml", old, new)
    result = run_command(arguments(repo_root, out, spec=spec), capsys)
    check_refused(result, [str(spec), words], out, files_under)


# ---------------------------------------------------------------- the device file

def test_a_missing_device_file_is_named(repo_root, inputs, out, capsys, files_under):
    device_data = inputs / "absent.toml"
    result = run_command(arguments(repo_root, out, device_data=device_data), capsys)
    check_refused(result, [str(device_data), "no such device file"], out, files_under)


DEVICE_EDITS = {
    "another device": ('device = "npn13G2"', 'device = "npn13G2v"', "'npn13G2v'"),
    "another kit": ('kit = "ihp-sg13g2"', 'kit = "nokit"', "'nokit'"),
    "another ratio": ("ratio = 8\n", "ratio = 4\n", "1:4"),
    "garbled": ("[inputs]", "[inputs", "not a readable device file"),
    "a ratio of true": ("ratio = 8\n", "ratio = true\n", "ratio must be a whole number"),
    "a ratio of 8.0": ("ratio = 8\n", "ratio = 8.0\n", "ratio must be a whole number"),
    "a zero current": ("device_current_a = 1e-06", "device_current_a = 0.0",
                       "device_current_a must be a positive current"),
    "a negative current": ("device_current_a = 1e-06", "device_current_a = -1e-06",
                           "device_current_a must be a positive current"),
    "a text in a fit": ("vg0_v = 0.9811084", 'vg0_v = "x"', "the wrong type"),
    "a text in a leakage term": ("eais = 1.12", 'eais = "x"', "the wrong type"),
}


@pytest.mark.parametrize("case", DEVICE_EDITS)
def test_a_bad_device_file_is_named(case, repo_root, inputs, out, capsys, files_under):
    old, new, words = DEVICE_EDITS[case]
    device_data = edited(repo_root / DEVICE_DATA, inputs, "npn13G2.toml", old, new)
    result = run_command(arguments(repo_root, out, device_data=device_data), capsys)
    check_refused(result, [str(device_data), words], out, files_under)


def test_a_device_file_without_the_slow_corner_is_named(repo_root, inputs, out, capsys,
                                                        files_under):
    # cut the file at the slow table, which is its last
    text = (repo_root / DEVICE_DATA).read_text()
    assert "[corner.slow]" in text
    device_data = inputs / "npn13G2.toml"
    device_data.write_text(text.split("[corner.slow]")[0])
    result = run_command(arguments(repo_root, out, device_data=device_data), capsys)
    check_refused(result, [str(device_data), "'slow'"], out, files_under)


# ---------------------------------------------------------------- options and the kit

@pytest.mark.parametrize("extra, words", [
    (["--ratio", "7"], "--ratio '7'"),
    (["--ratio", "x"], "--ratio 'x'"),
    (["--resistor", "nores"], "--resistor 'nores'"),
])
def test_a_bad_option_is_named(extra, words, repo_root, out, capsys, files_under):
    # a later --ratio overrides the one given by arguments()
    result = run_command(arguments(repo_root, out, extra=extra), capsys)
    check_refused(result, [words], out, files_under)


def test_an_unset_pdk_root_is_named(repo_root, out, capsys, files_under, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = run_command(arguments(repo_root, out), capsys)
    check_refused(result, ["PDK_ROOT"], out, files_under)


@pytest.mark.parametrize("case", ["ratio", "resistor", "spec", "device file"])
def test_a_refused_run_leaves_an_earlier_design_alone(case, repo_root, inputs, out, capsys,
                                                      files_under):
    design = out / "design" / "ref_pmu.toml"
    design.parent.mkdir()
    design.write_text(OLD_DESIGN)
    if case == "ratio":
        command = arguments(repo_root, out, extra=["--ratio", "7"])
    elif case == "resistor":
        command = arguments(repo_root, out, extra=["--resistor", "nores"])
    elif case == "spec":
        spec = edited(repo_root / PMU, inputs, "pmu.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"')
        command = arguments(repo_root, out, spec=spec)
    else:
        device_data = edited(repo_root / DEVICE_DATA, inputs, "npn13G2.toml",
                             "ratio = 8\n", "ratio = 4\n")
        command = arguments(repo_root, out, device_data=device_data)

    check_refused(run_command(command, capsys), [], out, files_under,
                  written=["design/ref_pmu.toml"])
    assert design.read_text() == OLD_DESIGN


# ---------------------------------------------------------------- good runs

@dataclass
class Run:
    status: int
    stdout: str
    stderr: str
    folder: Path
    seconds: float


def size_ref(repo_root, folder, spec, extra=()):
    """One run from the repository root, as the Makefile runs it, into folder."""
    stdout, stderr = io.StringIO(), io.StringIO()
    start = time.monotonic()
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(repo_root)
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = cli.main(["size", "ref", "--spec", spec, "--ratio", "8",
                               "--out", str(folder), *extra])
    return Run(status, stdout.getvalue(), stderr.getvalue(), folder, time.monotonic() - start)


def miss_lines(text):
    return [line.strip()[len("miss: "):] for line in text.splitlines()
            if line.strip().startswith("miss: ")]


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# capsys and tmp_path are per test, so the module's runs capture their own output
@pytest.fixture(scope="module")
def allowed(repo_root, tmp_path_factory):
    return size_ref(repo_root, tmp_path_factory.mktemp("allowed"), PMU, ["--allow-miss"])


@pytest.fixture(scope="module")
def strict(repo_root, tmp_path_factory):
    return size_ref(repo_root, tmp_path_factory.mktemp("strict"), PMU)


@pytest.fixture(scope="module")
def misses(allowed):
    """The binding misses and the stretch misses of pmu's design file."""
    path = allowed.folder / "design" / "ref_pmu.toml"
    assert path.is_file(), f"no design file after the run\n{allowed.stderr}"
    record = tomllib.loads(path.read_text())["misses"]
    return record["list"], record["stretch"]


def test_a_run_with_allow_miss_writes_every_view(allowed, report):
    report(f"size ref --allow-miss took {allowed.seconds:.1f} s")
    assert allowed.status == 0, allowed.stderr
    views = CELL_VIEWS + BENCH_VIEWS + ARRAY_VIEWS
    assert listing(allowed.folder) == sorted(views)
    wrote = [line for line in allowed.stdout.splitlines() if line.startswith("wrote ")]
    assert wrote == [f"wrote {allowed.folder / name}" for name in views]


@pytest.mark.parametrize("name", CELL_VIEWS + BENCH_VIEWS)
def test_each_view_begins_with_the_command(name, allowed):
    first = (allowed.folder / name).read_text().splitlines()[0]
    assert f"by {COMMAND};" in first, first


def test_the_array_views_name_the_chosen_side(allowed):
    design = tomllib.loads((allowed.folder / "design" / "ref_pmu.toml").read_text())
    side = design["array"]["side"]
    for name in ARRAY_VIEWS:
        first = (allowed.folder / name).read_text().splitlines()[0]
        assert f"by obeyspec array --side {side};" in first, first


def stretch_lines(text):
    return [line.strip()[len("stretch miss: "):] for line in text.splitlines()
            if line.strip().startswith("stretch miss: ")]


def test_the_output_lists_each_miss(allowed, misses, report):
    # pmu meets every binding target and misses the area goal of its stretch table
    binding, stretch = misses
    report(f"{len(binding)} misses, {len(stretch)} stretch misses: {stretch}")
    assert not binding and miss_lines(allowed.stdout) == []
    assert any(miss.startswith("area ") for miss in stretch)
    assert stretch_lines(allowed.stdout) == stretch
    assert f"{len(stretch)} figure(s) miss goals of the stretch table" in allowed.stdout


def test_a_stretch_miss_alone_exits_0(strict, misses):
    # typed as the users type it, without --allow-miss
    assert strict.status == 0, strict.stderr
    assert stretch_lines(strict.stdout) == misses[1]
    assert "every figure meets its binding target" in strict.stdout


def test_a_second_run_writes_identical_files(allowed, strict):
    # --allow-miss changes the exit status only, so the strict run serves as the second
    assert listing(strict.folder) == listing(allowed.folder)
    for name in listing(allowed.folder):
        assert (strict.folder / name).read_bytes() == (allowed.folder / name).read_bytes(), name


def test_the_sensor_specification_sizes_ref_sensor(repo_root, tmp_path, report):
    run = size_ref(repo_root, tmp_path, SENSOR, ["--allow-miss"])
    report(f"size ref of the sensor took {run.seconds:.1f} s")
    assert run.status == 0, run.stderr
    assert (tmp_path / "design" / "ref_sensor.toml").is_file()
    assert (tmp_path / "xschem" / "ref_sensor" / "ref_sensor.sch").is_file()

    # check that nothing of ref_pmu is written, by name or inside a file
    names = listing(tmp_path)
    assert not [name for name in names if "ref_pmu" in name], names
    for name in names:
        assert "ref_pmu" not in (tmp_path / name).read_text(), name
    first = (tmp_path / "design" / "ref_sensor.toml").read_text().splitlines()[0]
    assert "by obeyspec size ref --spec specs/sensor.toml --ratio 8;" in first, first


# ---------------------------------------------------------------- binding rows and goals

ROW = 'startup_us = { max = 100, band_pct = 1.0, ramps = ["1u", "1m"] }'
# pmu's worst start-up estimate holds the loop's settling at slow, 125 C (8.8 us), which no
# faster filter shortens, so a row of 8 us is out of the tool's reach: the kick, sized for a
# tenth of the row, the filter and the loop leave an estimate of 23.4 us
TIGHT = 'startup_us = { max = 8, band_pct = 1.0, ramps = ["1u", "1m"] }'


@pytest.mark.parametrize("stretch", [False, True])
@pytest.mark.parametrize("estimate, missed", [(27.6, True), (27.4, False)])
def test_a_start_up_estimate_just_past_the_limit_misses(repo_root, stretch, estimate, missed):
    loaded = replace(spec.load(repo_root / PMU), startup_us_max=27.5, startup_stretch=stretch)
    found = reference.startup_miss(estimate, loaded)
    assert (found is not None) == missed
    if missed:
        key = "stretch" if stretch else "rows"
        assert found == f"start-up estimate {estimate:.1f} us above {key}.startup_us.max (27.5 us)"


@pytest.fixture(scope="module")
def tight(repo_root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tight")
    path = edited(repo_root / PMU, folder, "tight.toml", ROW, TIGHT)
    return size_ref(repo_root, folder / "out", str(path))


def test_a_binding_start_up_row_below_the_estimate_exits_1(tight, report):
    found = [miss for miss in miss_lines(tight.stdout) if miss.startswith("start-up")]
    report(f"start-up row of 8 us: {found}")
    assert tight.status == 1, tight.stderr
    assert len(found) == 1 and "above rows.startup_us.max (8 us) at slow" in found[0]
    assert "blocked by the parts that a faster filter leaves" in found[0]


def test_the_same_row_as_a_goal_exits_0_with_a_stretch_miss(repo_root, tmp_path, tight):
    text = (repo_root / PMU).read_text().replace(ROW, "").replace(
        "[stretch]\n", f"[stretch]\n{TIGHT}\n")
    path = tmp_path / "goal.toml"
    path.write_text(text)
    run = size_ref(repo_root, tmp_path / "out", str(path))
    found = [miss for miss in stretch_lines(run.stdout) if miss.startswith("start-up")]
    assert run.status == 0, run.stderr
    assert not [miss for miss in miss_lines(run.stdout) if miss.startswith("start-up")]
    assert len(found) == 1 and "above stretch.startup_us.max (8 us)" in found[0]
    # the goal sizes the circuit as the binding row does
    design = (tmp_path / "out" / "design" / "ref_pmu.toml").read_text()
    bound = (tight.folder / "design" / "ref_pmu.toml").read_text()
    assert design.split("[misses]")[0].splitlines()[1:] == \
        bound.split("[misses]")[0].splitlines()[1:]
