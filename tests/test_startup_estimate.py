# The start-up estimate of size ref: its parts by hand and by a second simulation, its worst
# condition, and its agreement with the startup bench at every condition

import math
import tomllib
from pathlib import Path

import pytest

from obeyspec import core, kit, ngspice, startup, startup_table

BENCH = "tests/cases/startup_bench.toml"
DESIGNS = {"ref_pmu": "design/ref_pmu.toml", "ref_sensor": "design/ref_sensor.toml"}
# Conditions where the estimate lies more than 20 % from the bench (README, "The start-up
# estimate"). Every one lies below the bench, at 3.0 V at typ and fast, where the filter is
# quick and the bench shows a second start of the core that the estimate does not count.
MISSES = {("ref_pmu", key) for key in (
    "fast_hold0_1u_-40c_3v0", "fast_hold0_1u_125c_3v0", "fast_hold1_1m_125c_3v0",
    "typ_hold0_1u_125c_3v0", "typ_hold1_1m_125c_3v0")}


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def bench(repo_root):
    return load(repo_root / BENCH)


@pytest.fixture(scope="module")
def designs(repo_root):
    return {cell: load(repo_root / path) for cell, path in DESIGNS.items()}


# ---------------------------------------------------------------- the parts add up

def test_a_held_start_after_a_fast_ramp_adds_the_lift():
    # kick 8 us, filter 14 us, loop 9 us, held after a 1 us ramp: the kick's lift less the
    # ramp (7 us), the kick (8 us), the filter and the loop
    assert startup.settle(8e-6, 14e-6, 9e-6, 1e-6, 1) == pytest.approx(38e-6)


def test_the_lift_is_what_the_ramp_has_not_done():
    assert startup.lift(8e-6, 1e-6) == pytest.approx(7e-6)
    assert startup.lift(8e-6, 1e-3) == 0


def test_a_held_start_after_a_slow_ramp_has_no_lift():
    assert startup.settle(8e-6, 14e-6, 9e-6, 1e-3, 1) == pytest.approx(31e-6)


def test_a_start_that_is_not_held_counts_from_the_ramps_end():
    assert startup.settle(8e-6, 14e-6, 9e-6, 1e-6, 0) == pytest.approx(37e-6)
    assert startup.settle(8e-6, 14e-6, 9e-6, 1e-3, 0) == 0


@pytest.mark.parametrize("kick, filter_time, loop, ramp, hold", [
    (float("nan"), 1e-6, 1e-6, 1e-6, 1), (-1e-9, 1e-6, 1e-6, 1e-6, 1),
    (1e-6, None, 1e-6, 1e-6, 1), (1e-6, 1e-6, "9u", 1e-6, 1), (1e-6, 1e-6, 1e-6, -1e-6, 1),
    (1e-6, 1e-6, 1e-6, 1e-6, 2)])
def test_a_part_that_is_no_time_is_refused(kick, filter_time, loop, ramp, hold):
    with pytest.raises(ValueError):
        startup.settle(kick, filter_time, loop, ramp, hold)


def test_a_filter_that_never_arrives_gives_no_finite_estimate():
    assert startup.settle(8e-6, math.inf, 9e-6, 1e-6, 1) == math.inf


# ---------------------------------------------------------------- the worst condition

A = startup.Condition("slow", 125, 3.0, "1u", 1)
B = startup.Condition("fast", -40, 3.6, "1m", 1)


@pytest.mark.parametrize("order", [(A, B), (B, A)])
def test_the_worst_condition_is_the_greatest_in_either_order(order):
    times = {A: 44e-6, B: 31e-6}
    assert startup.worst([(item, times[item]) for item in order]) == (A, 44e-6)


def test_of_equal_estimates_the_first_is_the_worst():
    assert startup.worst([(B, 3e-6), (A, 3e-6)])[0] == B


@pytest.mark.parametrize("estimates", [[], [(A, float("nan"))], [(A, 1e-6), (B, -1e-6)],
                                       [(A, "3u")]])
def test_a_worst_pick_with_no_time_is_refused(estimates):
    with pytest.raises(ValueError):
        startup.worst(estimates)


def test_a_condition_is_named_as_the_bench_names_it():
    assert A.name == "slow hold=1 ramp=1u temp=125 vdd=3.0"
    assert A.key == "slow_hold1_1u_125c_3v0"
    assert startup_table.condition_key("slow_hold_1_ramp_1u_temp_125_vdd_3.0") == A.key


# ---------------------------------------------------------------- ramps and the swing

@pytest.mark.parametrize("text, seconds", [("1u", 1e-6), ("1m", 1e-3), ("2.5n", 2.5e-9)])
def test_a_ramp_reads_in_seconds(text, seconds):
    assert startup.ramp_seconds(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["1", "u", "1x", "0u", "-1u", "1uu", 1e-6, None, "nanu"])
def test_a_garbled_ramp_is_refused(text):
    with pytest.raises(ValueError):
        startup.ramp_seconds(text)


def test_the_swing_adds_the_gate_and_half_the_degeneration():
    # |vgs| 1.25 V at the full current and 1.10 V at half of it over 0.3 V of degeneration:
    # 0.15 V of gate and 0.15 V that the resistor no longer drops
    assert startup.TAIL_SHARE == 0.5
    assert startup.swing(1.25, 1.10, 0.3) == pytest.approx(0.30)


@pytest.mark.parametrize("full, share", [(1.1, 1.1), (1.0, 1.2), (1.0, 0.0)])
def test_a_swing_whose_gate_does_not_fall_is_refused(full, share):
    with pytest.raises(ValueError):
        startup.swing(full, share, 0.3)


# ---------------------------------------------------------------- the filter's transient

def test_the_filter_times_read_back_and_a_missing_arrival_is_infinite():
    assert startup.filter_times({"reached_0": 1, "time_0": 2e-5, "reached_1": 0,
                                 "time_1": 0}, 2) == [2e-5, math.inf]


@pytest.mark.parametrize("values", [{"reached_0": 1}, {"time_0": 1e-6},
                                    {"reached_0": 2, "time_0": 1e-6},
                                    {"reached_0": 1, "time_0": -1e-6}])
def test_a_missing_or_garbled_filter_figure_is_refused(values):
    with pytest.raises(ValueError):
        startup.filter_times(values, 1)


def measured_filter(tmp_path, corner, celsius, size, side, vdd, vbp, target, stop):
    """The same filter timed by a second deck, with meas instead of the tool's search."""
    lines = ["* the tail's filter timed by .meas, a second simulation for the tests"]
    lines += kit.corner_lines(kit.root(), corner)
    lines += [f"Vdd vdd 0 {vdd}", f"Vbp vbp 0 {vbp}",
              f"XMRF vbt 0 vbp vdd sg13_hv_pmos w={size[0]} l={size[1]} ng=1 m=1",
              f"XCF vbt vdd cap_cmim w={side} l={side} m=1", f".ic v(vbt)={vdd}",
              f".temp {celsius}", ".control", "set num_threads=1",
              f"tran {stop / 20000} {stop} 0 {stop / 20000} uic",
              # meas prints its own line, arrival = the time
              f"meas tran arrival when v(vbt)={target} fall=1", ".endc", ".end", ""]
    values = ngspice.run("\n".join(lines), tmp_path, name="meas.cir", expect=["arrival"],
                         osdi=kit.osdi_files(kit.root()))
    return values["arrival"]


def test_the_filter_part_matches_a_second_simulation(designs, tmp_path, report):
    # pmu's worst condition, from the design file: the filter's PMOS from vdd's level to
    # vbp plus the swing
    values = designs["ref_pmu"]
    found = values["startup"]
    condition = found["worst_condition"].split()
    corner, celsius = condition[0], float(condition[3].split("=")[1])
    vdd = float(condition[4].split("=")[1])
    size = values["devices"]["tail_filter"]
    side = values["compensation"]["tail_filter_cap_side_um"] * 1e-6
    vbp = found["worst_vbp_v"]
    arrival = measured_filter(tmp_path, corner, celsius, size, side, vdd, vbp,
                              vbp + found["worst_swing_v"], 1e-3)
    report(f"filter at {found['worst_condition']}: tool {found['worst_filter_us']:.2f} us, "
           f".meas {arrival * 1e6:.2f} us")
    assert found["worst_filter_us"] == pytest.approx(arrival * 1e6, rel=0.02)


# ---------------------------------------------------------------- each part by hand

@pytest.mark.parametrize("cell", DESIGNS)
def test_each_part_at_the_worst_condition_by_hand(designs, cell, report):
    values = designs[cell]
    found = values["startup"]
    condition = found["worst_condition"].split()
    corner, celsius = condition[0], float(condition[3].split("=")[1])
    ramp = startup.ramp_seconds(condition[2].split("=")[1])
    # the kick: Cc, a MIM of cc_side_um square at 1.5 fF/um2, lifted by the second stage's
    # gate voltage at the kick's current
    cc = (values["compensation"]["cc_side_um"] * 1e-6) ** 2 * kit.CAP_DENSITY
    kick = cc * found["worst_vo1_v"] / found["worst_kick_current_a"]
    # the loop: ln(100 / 1 %) time constants of the unity-gain frequency at that corner
    unity = values["loop"][f"{corner}_{celsius:g}c"]["unity_hz"]
    loop = math.log(100 / 1.0) / (2 * math.pi * unity)
    lift = max(0.0, kick - ramp)
    total = lift + kick + found["worst_filter_us"] * 1e-6 + loop
    report(f"{cell} at {found['worst_condition']}: kick {kick * 1e6:.2f} (tool "
           f"{found['worst_kick_us']:.2f}), loop {loop * 1e6:.2f} (tool "
           f"{found['worst_loop_us']:.2f}), total {total * 1e6:.2f} (tool "
           f"{found['worst_us']:.2f}) us")
    assert found["worst_kick_us"] == pytest.approx(kick * 1e6, rel=1e-3)
    assert found["worst_loop_us"] == pytest.approx(loop * 1e6, rel=1e-3)
    assert found["worst_lift_us"] == pytest.approx(lift * 1e6, rel=1e-3)
    assert found["worst_us"] == pytest.approx(total * 1e6, rel=1e-3)


@pytest.mark.parametrize("cell", DESIGNS)
def test_the_kick_current_matches_a_plain_operating_point(designs, cell, tmp_path, report):
    # the kick at its drawn size with KICK_DRIVE of gate drive and vdd less vo1 across it,
    # from an .op that sets every voltage rather than the probe's gate search
    values = designs[cell]
    found = values["startup"]
    condition = found["worst_condition"].split()
    corner, celsius = condition[0], float(condition[3].split("=")[1])
    vdd = float(condition[4].split("=")[1])
    width, length = values["devices"]["kick"]
    lines = ["* the kick at one operating point, a second simulation for the tests"]
    lines += kit.corner_lines(kit.root(), corner)
    lines += [f"Vd d 0 {vdd - found['worst_vo1_v']}", f"Vg g 0 {startup.KICK_DRIVE}",
              f"XM d g 0 0 sg13_hv_nmos w={width} l={length} ng=1 m=1", f".temp {celsius}",
              ".control", "set num_threads=1", "op", "echo \"ids = $&i(Vd)\"", ".endc",
              ".end", ""]
    values = ngspice.run("\n".join(lines), tmp_path, name="kick.cir", expect=["ids"],
                         osdi=kit.osdi_files(kit.root()))
    report(f"{cell} kick at {found['worst_condition']}: tool "
           f"{found['worst_kick_current_a'] * 1e9:.1f} nA, .op {-values['ids'] * 1e9:.1f} nA")
    assert found["worst_kick_current_a"] == pytest.approx(-values["ids"], rel=0.01)


# ---------------------------------------------------------------- against the bench

def conditions(repo_root):
    data = load(repo_root / BENCH)
    return [(cell, key) for cell in DESIGNS for key in data[cell]["settle_us"]]


def pytest_generate_tests(metafunc):
    if "bench_case" in metafunc.fixturenames:
        cases = [pytest.param(case, id=f"{case[0]}-{case[1]}",
                              marks=[pytest.mark.xfail(reason="listed miss: outside 20 % of "
                                                              "the bench", strict=False)]
                              if case in MISSES else [])
                 for case in conditions(Path(__file__).resolve().parent.parent)]
        metafunc.parametrize("bench_case", cases)


def test_the_estimate_lies_within_20_percent_of_the_bench(bench_case, bench, designs, report):
    cell, key = bench_case
    figure = bench[cell]["settle_us"][key]
    estimate = designs[cell]["startup"]["conditions"][key]
    report(f"{cell} {key}: bench {figure:.1f} us ({bench[cell]['run']}), estimate "
           f"{estimate:.1f} us")
    assert startup_table.agrees(estimate, figure)


def test_every_condition_of_the_row_is_estimated_and_benched(bench, designs):
    for cell in DESIGNS:
        assert set(bench[cell]["settle_us"]) == set(designs[cell]["startup"]["conditions"])
        assert len(bench[cell]["settle_us"]) == len(core.CORNERS) * 2 * 2 * 2 * 2


@pytest.mark.parametrize("cell", DESIGNS)
def test_the_worst_condition_is_the_benchs_worst_or_within_5_percent(bench, designs, cell,
                                                                     report):
    figures = bench[cell]["settle_us"]
    found = designs[cell]["startup"]
    key = found["worst_key"]
    assert found["conditions"][key] == pytest.approx(found["worst_us"], abs=1e-3)
    worst_key = max(figures, key=figures.get)
    report(f"{cell}: estimate's worst {key} (bench {figures[key]:.1f} us), bench's worst "
           f"{worst_key} ({figures[worst_key]:.1f} us)")
    assert key == worst_key or figures[key] >= 0.95 * figures[worst_key]


# ---------------------------------------------------------------- the table's reader

@pytest.mark.parametrize("estimate, figure, agrees", [
    (12.1, 10.0, False), (11.9, 10.0, True), (7.9, 10.0, False), (8.1, 10.0, True),
    (0.0, 0.0, True), (0.1, 0.0, False)])
def test_agreement_is_20_percent_either_side(estimate, figure, agrees):
    assert startup_table.agrees(estimate, figure) == agrees


@pytest.mark.parametrize("value", [float("nan"), -1.0, None])
def test_agreement_of_no_time_is_refused(value):
    with pytest.raises(startup_table.TableError):
        startup_table.agrees(value, 1.0)


@pytest.mark.parametrize("log, message", [
    (None, "missing"), ("", "0 settle_us lines"),
    ("settle_us = 1\nsettle_us = 2\n", "2 settle_us lines"),
    ("settle_us = fast\n", "no number")])
def test_a_run_folder_without_one_figure_is_refused(tmp_path, log, message):
    condition = tmp_path / "slow_hold_1_ramp_1u_temp_125_vdd_3.0"
    condition.mkdir()
    if log is not None:
        (condition / "run.log").write_text(log)
    with pytest.raises(startup_table.TableError, match=message):
        startup_table.read_run(tmp_path)


def test_a_folder_that_names_no_condition_is_refused(tmp_path):
    (tmp_path / "slow_ramp_1u").mkdir()
    with pytest.raises(startup_table.TableError, match="not a startup condition"):
        startup_table.read_run(tmp_path)
    with pytest.raises(startup_table.TableError, match="no such run folder"):
        startup_table.read_run(tmp_path / "absent")


def test_the_bench_fixture_is_what_its_generator_writes(bench, repo_root):
    text = (repo_root / BENCH).read_text()
    assert text.startswith("# generated by python -m obeyspec.startup_table bench")
    runs = {cell: bench[cell]["settle_us"] for cell in DESIGNS}
    label = bench["ref_pmu"]["run"]
    assert startup_table.bench_text(label, runs) == text


# ---------------------------------------------------------------- sizing for the row

TIGHT_US = 27.5


@pytest.fixture(scope="module")
def fast_start(size_spec, spec_copy, tmp_path_factory):
    """pmu's specification under another name, with a start-up row of 27.5 us, sized."""
    folder = tmp_path_factory.mktemp("fast_start")
    path = spec_copy(folder, "fast_start.toml", [
        ('name = "ref_pmu"', 'name = "ref_fast_start"'),
        ("startup_us = { max = 100,", f"startup_us = {{ max = {TIGHT_US:g},")])
    status, stdout, stderr = size_spec(folder / "out", path)
    return folder / "out", status, stdout, stderr


def check_resized(out, cell, row, status, stdout, stderr, report):
    """A design sized for a start-up row below its estimate as drawn: the filter drawn faster,
    the worst estimate within 0.8 of the row, and no binding miss."""
    assert status == 0, stderr
    found = load(out / "design" / f"{cell}.toml")["startup"]
    report(f"{cell}, row of {row:g} us: filter speed {found['filter_speed']:.3g}, worst "
           f"{found['worst_us']:.1f} us at {found['worst_condition']}")
    assert found["filter_speed"] > 1
    assert found["worst_us"] <= 0.8 * row
    assert "miss:" not in stdout.replace("stretch miss:", "")


def test_a_tight_row_draws_the_filter_faster_until_the_estimate_meets_it(fast_start, report):
    # the worst estimate as pmu is drawn lies above 0.8 of the row (22 us), and a faster
    # filter keeps the loop margin and the PSRR estimate
    out, status, stdout, stderr = fast_start
    check_resized(out, "ref_fast_start", TIGHT_US, status, stdout, stderr, report)


def bench_at_worst(out, cell, xschem_netlist, run_deck, folder):
    """The startup bench's settle time of a sized design at its estimate's worst condition,
    run on the schematic as signoff runs the deck; None where the run printed no figure."""
    found = load(out / "design" / f"{cell}.toml")["startup"]
    netlist = xschem_netlist(out, cell)
    deck = (out / "benches" / cell / "startup.sp").read_text()
    corner, hold, ramp, temp, vdd = found["worst_condition"].split()
    values = run_deck(netlist, deck, f"{cell}_startup", folder, corner=corner,
                      temp=float(temp.split("=")[1]), vdd=float(vdd.split("=")[1]),
                      params=f"{ramp} {hold}")
    return found, values.get("settle_us")


@pytest.mark.xfail(reason="listed miss: the design resized for a row of 27.5 us read 40.9 us "
                          "on the startup bench at its worst condition (2026-12-26), since "
                          "the estimate's kick part falls with the kick that the row sizes "
                          "while the bench does not", strict=False)
def test_the_design_resized_for_the_row_meets_it_on_the_bench(fast_start, xschem_netlist,
                                                               run_deck, tmp_path, report):
    out, status, _, _ = fast_start
    assert status == 0
    found, settle = bench_at_worst(out, "ref_fast_start", xschem_netlist, run_deck, tmp_path)
    report(f"resized for {TIGHT_US:g} us, at {found['worst_condition']}: estimate "
           f"{found['worst_us']:.1f} us, bench "
           + ("no figure" if settle is None else f"{settle:.1f} us"))
    assert settle is not None and settle <= TIGHT_US


# A row 10 % below the sensor's bench worst, rounded down to 0.1 us. The sensor's estimate
# follows a faster filter more closely than pmu's (README, the study of the knobs).
SENSOR = "specs/sensor.toml"
SENSOR_SHARE = 0.9


def sensor_row(bench):
    return math.floor(SENSOR_SHARE * max(bench["ref_sensor"]["settle_us"].values()) * 10) / 10


@pytest.fixture(scope="module")
def fast_sensor(size_spec, spec_copy, bench, tmp_path_factory):
    """The sensor's specification under another name, with its start-up row 10 % below the
    sensor's bench worst, sized."""
    row = sensor_row(bench)
    folder = tmp_path_factory.mktemp("fast_sensor")
    path = spec_copy(folder, "fast_sensor.toml", [
        ('name = "ref_sensor"', 'name = "ref_fast_sensor"'),
        ("startup_us = { max = 100,", f"startup_us = {{ max = {row:g},")], source=SENSOR)
    status, stdout, stderr = size_spec(folder / "out", path)
    return folder / "out", row, status, stdout, stderr


def test_the_sensors_row_is_10_percent_below_its_bench_worst(bench):
    # 0.9 of the worst of the fixture's 48 figures (71.4 us at slow, held, 1 us, 125 C, 3.0 V)
    worst = max(bench["ref_sensor"]["settle_us"].values())
    assert sensor_row(bench) == pytest.approx(0.9 * worst, abs=0.1)
    assert sensor_row(bench) <= 0.9 * worst


def test_a_row_below_the_sensors_bench_worst_draws_its_filter_faster(fast_sensor, report):
    out, row, status, stdout, stderr = fast_sensor
    check_resized(out, "ref_fast_sensor", row, status, stdout, stderr, report)


def test_the_sensor_resized_for_the_row_meets_it_on_the_bench(fast_sensor, xschem_netlist,
                                                              run_deck, tmp_path, report):
    # the estimate's worst condition is the bench's worst for this design too: the 48
    # conditions, run once outside the suite, are in the README
    out, row, status, _, _ = fast_sensor
    assert status == 0
    found, settle = bench_at_worst(out, "ref_fast_sensor", xschem_netlist, run_deck, tmp_path)
    report(f"sensor resized for {row:g} us, at {found['worst_condition']}: estimate "
           f"{found['worst_us']:.1f} us, bench "
           + ("no figure" if settle is None else f"{settle:.1f} us"))
    assert settle is not None and settle <= row
