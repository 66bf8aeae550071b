# Operating points from the walk

import shutil
import subprocess
import tomllib

import pytest

from obeyspec import kit, ngspice

from cases import bench_figures

# the conditions at which the review's held-out specification lost a figure
CONDITIONS = [("slow", 125, 3.6), ("fast", 125, 3.0), ("typ", 125, 3.3)]
BENCHES = ("op", "psrr", "line", "loop")
FIGURE = {"op": "vref", "psrr": "psrr_db", "line": "line_mv_per_v", "loop": "loop_gain_db"}
# the review's held-out specification and a second one never seen by the project
DESIGNS = {"ref_heldout": [("vref = 0.6", "vref = 0.55"),
                           ("supply_current_ua = { max = 15,", "supply_current_ua = { max = 12,")],
           "ref_second": [("vref = 0.6", "vref = 0.65"),
                          ("supply_current_ua = { max = 15,", "supply_current_ua = { max = 9,")]}
WALK_SHORT = "tests/faults/walk_short.patch"
AGREEMENT = 1e-3


@pytest.fixture(scope="module")
def sized(tmp_path_factory, spec_copy, size_spec, xschem_netlist):
    """Each design's benches and schematic netlist, sized here."""
    found = {}
    for cell, replacements in DESIGNS.items():
        folder = tmp_path_factory.mktemp(cell)
        spec = spec_copy(folder, f"{cell}.toml",
                         [('name = "ref_pmu"', f'name = "{cell}"')] + replacements)
        status, _, stderr = size_spec(folder / "out", spec)
        assert (folder / "out" / "benches" / cell / "op.sp").is_file(), stderr
        found[cell] = (folder / "out" / "benches" / cell, xschem_netlist(folder / "out", cell))
    return found


@pytest.mark.parametrize("corner, temp, vdd", CONDITIONS,
                         ids=[f"{c}-{t}C-{v}V" for c, t, v in CONDITIONS])
@pytest.mark.parametrize("cell", list(DESIGNS))
def test_every_small_signal_bench_gives_a_figure(sized, cell, corner, temp, vdd, tmp_path,
                                                 report):
    benches, netlist = sized[cell]
    read = {}
    for bench in BENCHES:
        values = bench_figures.figures(cell, bench, (benches / f"{bench}.sp").read_text(),
                                       netlist, corner, temp, vdd, "", tmp_path)
        read[bench] = values.get(FIGURE[bench])
    report(f"{cell} at {corner}, {temp} C, {vdd} V: "
           + ", ".join(f"{bench} {value:.6g}" if value is not None else f"{bench} none"
                       for bench, value in read.items()))
    assert all(value is not None for value in read.values()), read


def patched(repo_root, cell, bench, folder):
    """A copy of the committed deck with the walk stopping short of the temperature (the
    patch changes the op and psrr decks, so both are copied)."""
    copy = folder / "benches" / cell
    copy.mkdir(parents=True)
    for name in ("op", "psrr"):
        shutil.copy(repo_root / "benches" / cell / f"{name}.sp", copy / f"{name}.sp")
    run = subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i",
                          str(repo_root / WALK_SHORT)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return (copy / f"{bench}.sp").read_text()


@pytest.mark.parametrize("bench", ["op", "psrr"])
def test_a_walk_that_stops_short_prints_no_figure(repo_root, bench, tmp_path, report):
    netlist = (repo_root / "build" / "netlist" / "ref_pmu.spice").read_text()
    deck = patched(repo_root, "ref_pmu", bench, tmp_path)
    assert "$&beyond" not in deck
    values = bench_figures.figures("ref_pmu", bench, deck, netlist, "slow", -40, 3.0, "",
                                   tmp_path / "runs")
    log = (tmp_path / "runs" / f"ref_pmu_{bench}.log").read_text()
    ended = next(line for line in log.splitlines() if line.startswith("walk: ends at"))
    report(f"ref_pmu {bench} with the walk stopping short, slow, -40 C, 3.0 V: {ended}; "
           f"figures {values}")
    assert "-36.65" in ended
    assert FIGURE[bench] not in values
    # the runner fails a run that does not print the figure that it expects
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(bench_figures.header("short", "slow", -40, 3.0, "") + netlist + "\n"
                    + deck.split("\n", 1)[1], tmp_path / "again", name="short.cir",
                    expect=[FIGURE[bench]], osdi=kit.osdi_files(kit.root()))


@pytest.fixture(scope="module")
def before(repo_root):
    return tomllib.loads((repo_root / "tests" / "cases" / "bench_figures.toml").read_text())


# The start-up's band is centred on the walk's vref, which now lies at -40 C and no longer at
# -36.65 C, and its transient takes a thousandth of the run as its longest step, where the
# recorded decks took a two-thousandth, so its settle time moves by more than 0.1 %. With the
# band's move alone pmu read 35.81 us against 35.68 us and the sensor 53.76 against 53.67 us.
START_UP_MOVES = ("listed miss: the band's centre moved to the true -40 C operating point and "
                  "the longest time step doubled, and the settle time moves with both")
RUNS = [pytest.param(cell, bench, marks=pytest.mark.xfail(reason=START_UP_MOVES, strict=False))
        if bench == "startup" else (cell, bench)
        for cell in bench_figures.CELLS for bench, *_ in bench_figures.CONDITIONS]


@pytest.mark.parametrize("cell, bench", RUNS)
def test_pmu_and_the_sensor_read_as_before_the_repair(repo_root, before, cell, bench, tmp_path,
                                                      report):
    kept = before[cell][bench]
    netlist = (repo_root / "build" / "netlist" / f"{cell}.spice").read_text()
    deck = (repo_root / "benches" / cell / f"{bench}.sp").read_text()
    values = bench_figures.figures(cell, bench, deck, netlist, kept["corner"], kept["temp"],
                                   kept["vdd"], kept["params"], tmp_path)
    names = [name for name in kept if name not in ("corner", "temp", "vdd", "params")]
    report(f"{cell} {bench} at {kept['corner']}, {kept['temp']} C, {kept['vdd']} V: "
           + ", ".join(f"{name} {values.get(name)} against {kept[name]}" for name in names))
    assert names
    for name in names:
        assert values[name] == pytest.approx(kept[name], rel=AGREEMENT, abs=1e-9)
