# Proof of obeyspec characterise against ngspice and hand calculations

import os
import time
import tomllib

import numpy as np
import pytest

from obeyspec import bandgap, characterise, cli, kit, leakage

COMMAND = ["characterise", "npn13G2", "--ic", "1u", "--temps", "-40:125:15"]
FIRST_LINE = "# written by obeyspec characterise npn13G2 --ic 1u --temps -40:125:15;"


def corner_fits(case):
    for corner in case["inputs"]["corners"]:
        yield corner, case["corner"][corner]


def kelvins_of(case):
    return bandgap.kelvin(case["inputs"]["temps_c"])


def point(case, corner, quantity, celsius):
    index = case["inputs"]["temps_c"].index(celsius)
    return case["corner"][corner][quantity][index]


# ---------------------------------------------------------------- runs

@pytest.fixture(scope="session")
def fresh(tmp_path_factory):
    """The issue's command run in an empty folder over an older file, and its output."""
    folder = tmp_path_factory.mktemp("characterise")
    out = folder / "npn13G2.toml"
    out.write_text("# an earlier result\n")
    here = os.getcwd()
    os.chdir(folder)
    try:
        started = time.monotonic()
        status = cli.main(COMMAND + ["--out", str(out)])
        seconds = time.monotonic() - started
    finally:
        os.chdir(here)
    assert status == 0, "obeyspec characterise failed"
    text = out.read_text()
    return dict(folder=folder, text=text, case=tomllib.loads(text), seconds=seconds)


@pytest.fixture(scope="session")
def committed(repo_root):
    return tomllib.loads((repo_root / "tests" / "cases" / "npn13G2.toml").read_text())


@pytest.fixture(scope="session")
def pair(tmp_path_factory):
    """A second ngspice run of the pair at 27 and 125 C only, at typ."""
    folder = tmp_path_factory.mktemp("pair")
    return characterise.simulate(kit.root(), "npn13G2", "typ", 1e-6, 1, [27.0, 125.0],
                                 folder, "the dVbe proof test")


# ---------------------------------------------------------------- the command

def test_the_command_writes_its_file_over_the_old_one(fresh, report):
    report(f"obeyspec characterise took {fresh['seconds']:.1f} s")
    assert fresh["text"].splitlines()[0].startswith(FIRST_LINE)
    inputs = fresh["case"]["inputs"]
    assert inputs["device"] == "npn13G2" and inputs["kit"] == kit.NAME
    assert inputs["ic_a"] == 1e-6 and inputs["devices"] == 1 and inputs["ratio"] == 8
    assert inputs["temps_c"] == list(range(-40, 126, 15))
    assert inputs["corners"] == ["typ", "fast", "slow"]
    for corner in inputs["corners"]:
        deck = fresh["folder"] / "build" / "characterise" / f"npn13G2_{corner}" / \
            f"npn13G2_{corner}.cir"
        assert deck.is_file()
        assert len(fresh["case"]["corner"][corner]["vbe_v"]) == 12
    # held by its count, one deck a corner, and its time is reported above
    decks = sorted(path.name for path in
                   (fresh["folder"] / "build" / "characterise").glob("npn13G2_*/*.cir"))
    assert decks == sorted(f"npn13G2_{corner}.cir" for corner in inputs["corners"])


# ---------------------------------------------------------------- dVbe proof

@pytest.mark.parametrize("celsius, hand", [(27.0, 53.8e-3), (125.0, 71.3e-3)])
def test_the_tools_dvbe_against_the_ngspice_pair(celsius, hand, pair, report):
    ideal = float(bandgap.dvbe_ideal(celsius))
    simulated = pair.dvbe[pair.celsius.index(celsius)]
    deviation = (simulated / ideal - 1.0) * 100
    report(f"{celsius:g} C: VT ln 8 = {ideal * 1e3:.2f} mV, ngspice pair "
           f"{simulated * 1e3:.2f} mV, {deviation:+.2f} %")
    assert ideal == pytest.approx(hand, abs=0.05e-3)
    assert abs(deviation) < 5.0


# ---------------------------------------------------------------- fit quality

def test_every_simulated_point_lies_on_its_fit(fresh, report):
    # the fit is of the junctions alone, so each point is given back its leakage first
    case = fresh["case"]
    kelvins = kelvins_of(case)
    inputs = case["inputs"]
    for corner, fit in corner_fits(case):
        vbe = bandgap.vbe_law(kelvins, fit["vg0_v"], fit["eta"], fit["vbe0_v"])
        dvbe = bandgap.dvbe_law(kelvins, fit["n0"], fit["n1_per_k"], inputs["ratio"])
        points = characterise.Points(corner, tuple(inputs["temps_c"]), tuple(fit["vbe_v"]),
                                     tuple(fit["dvbe_v"]))
        law = leakage.Leakage(**fit["leakage"])
        shape = characterise.Fit(corner, fit["vg0_v"], fit["eta"], fit["vbe0_v"], fit["n0"],
                                 fit["n1_per_k"], 0.0, 0.0)
        junctions = characterise.without_leakage(points, law, shape, inputs["ic_a"],
                                                 inputs["devices"])
        vbe_worst = np.max(np.abs(vbe - junctions.vbe)) * 1e3
        dvbe_worst = np.max(np.abs(dvbe - junctions.dvbe)) * 1e3
        raw_worst = np.max(np.abs(dvbe - fit["dvbe_v"])) * 1e3
        report(f"{corner}: worst Vbe residual {vbe_worst:.4f} mV, dVbe {dvbe_worst:.4f} mV, "
               f"{raw_worst:.4f} mV against the points as simulated")
        assert vbe_worst <= 1.0
        assert dvbe_worst <= 0.2 and raw_worst <= 0.2
        assert fit["vbe_residual_mv"] == pytest.approx(vbe_worst, abs=2e-4)
        assert fit["dvbe_residual_mv"] == pytest.approx(dvbe_worst, abs=2e-4)


def test_vg0_against_the_tangent_at_27_5_c(fresh, report):
    # the line through the points at 20 and 35 C, run back to 0 K, meets VG0 + eta VT
    case = fresh["case"]
    middle = bandgap.kelvin(27.5)
    for corner, fit in corner_fits(case):
        low, high = point(case, corner, "vbe_v", 20), point(case, corner, "vbe_v", 35)
        slope = (high - low) / 15.0
        hand = (low + high) / 2.0 - slope * middle
        fitted = fit["vg0_v"] + fit["eta"] * float(bandgap.thermal_voltage(middle))
        report(f"{corner}: tangent {hand:.4f} V, fit {fitted:.4f} V, "
               f"{(fitted - hand) * 1e3:+.2f} mV")
        assert abs(fitted - hand) < 10e-3


def test_the_slopes_against_chords_at_27_5_c(fresh, report):
    case = fresh["case"]
    middle = bandgap.kelvin(27.5)
    for corner, fit in corner_fits(case):
        vbe_chord = (point(case, corner, "vbe_v", 35) - point(case, corner, "vbe_v", 20)) / 15
        dvbe_chord = (point(case, corner, "dvbe_v", 35) - point(case, corner, "dvbe_v", 20)) / 15
        vbe_slope = bandgap.vbe_slope(middle, fit["vg0_v"], fit["eta"], fit["vbe0_v"])
        dvbe_slope = bandgap.dvbe_slope(middle, fit["n0"], fit["n1_per_k"])
        report(f"{corner}: Vbe {vbe_chord * 1e3:.4f} mV/K by chord, {vbe_slope * 1e3:.4f} "
               f"fitted; dVbe {dvbe_chord * 1e6:.2f} uV/K by chord, {dvbe_slope * 1e6:.2f} fitted")
        assert vbe_slope == pytest.approx(vbe_chord, rel=0.01)
        assert dvbe_slope == pytest.approx(dvbe_chord, rel=0.01)

        # the file's slopes are those of the law at T0
        assert fit["vbe_slope_mv_per_k"] == pytest.approx(
            bandgap.vbe_slope(bandgap.T0, fit["vg0_v"], fit["eta"], fit["vbe0_v"]) * 1e3,
            abs=1e-4)
        assert fit["dvbe_slope_uv_per_k"] == pytest.approx(
            bandgap.dvbe_slope(bandgap.T0, fit["n0"], fit["n1_per_k"]) * 1e6, abs=1e-3)


def test_eta_against_the_second_difference(fresh, report):
    # equal steps cancel the linear terms, leaving eta times a known sum
    case = fresh["case"]
    celsius = (-40, 35, 110)
    kelvins = bandgap.kelvin(celsius)
    weights = kelvins * np.log(kelvins / bandgap.T0) * bandgap.BOLTZMANN / bandgap.CHARGE
    bend = weights[0] + weights[2] - 2 * weights[1]
    for corner, fit in corner_fits(case):
        vbe = [point(case, corner, "vbe_v", t) for t in celsius]
        hand = -(vbe[0] + vbe[2] - 2 * vbe[1]) / bend
        report(f"{corner}: eta {fit['eta']:.3f} fitted, {hand:.3f} by hand")
        assert fit["eta"] == pytest.approx(hand, rel=0.1)


def test_vbe_and_ideality_at_27_c_against_a_second_run(fresh, pair, report):
    fit = fresh["case"]["corner"]["typ"]
    vbe = pair.vbe[pair.celsius.index(27.0)]
    ideality = pair.dvbe[pair.celsius.index(27.0)] / float(bandgap.dvbe_ideal(27.0))
    report(f"Vbe0 {fit['vbe0_v']:.5f} V fitted, {vbe:.5f} V run; n0 {fit['n0']:.5f} "
           f"fitted, {ideality:.5f} run")
    assert fit["vbe0_v"] == pytest.approx(vbe, abs=1e-3)
    assert fit["n0"] == pytest.approx(ideality, abs=0.2e-3 / 53.8e-3)


def test_the_ideality_of_dvbe_rises_with_temperature(fresh, report):
    # the zero-TC ratio of size ref needs both n0 and n1, so n1 must not come out as 0
    case = fresh["case"]
    for corner, fit in corner_fits(case):
        cold, hot = bandgap.ideality(bandgap.kelvin([-40, 125]), fit["n0"], fit["n1_per_k"])
        report(f"{corner}: dVbe above VT ln 8 by {(cold - 1) * 100:.2f} % at -40 C and "
               f"{(hot - 1) * 100:.2f} % at 125 C")
        assert fit["n1_per_k"] > 1e-4
        assert (cold - 1) * 100 == pytest.approx(1.2, abs=0.3)
        assert (hot - 1) * 100 == pytest.approx(4.1, abs=0.3)


# ---------------------------------------------------------------- corner order

@pytest.mark.parametrize("source", ["fresh", "committed"])
def test_the_fast_corner_has_the_lowest_vbe(source, fresh, committed):
    case = fresh["case"] if source == "fresh" else committed
    fast, typ, slow = (np.array(case["corner"][name]["vbe_v"])
                       for name in ("fast", "typ", "slow"))
    assert np.all(fast < typ) and np.all(typ < slow)
    assert case["corner"]["fast"]["vbe0_v"] < case["corner"]["typ"]["vbe0_v"] \
        < case["corner"]["slow"]["vbe0_v"]


def test_the_committed_file_was_made_by_the_issue_command(committed, repo_root):
    first = (repo_root / "tests" / "cases" / "npn13G2.toml").read_text().splitlines()[0]
    assert first.startswith(FIRST_LINE)
    assert committed["inputs"]["corners"] == ["typ", "fast", "slow"]


# ---------------------------------------------------------------- density

def test_a_unit_of_25_devices_matches_the_density_study(tmp_path, report):
    # make study-density gave 2.35 % and 4.78 % at 40 nA a device on the array's schematic.
    # Its bench feeds base and collector together, while this deck forces the collector
    # current alone, so the two differ by a few hundredths of a point.
    points = characterise.simulate(kit.root(), "npn13G2", "typ", 1e-6, 25, [27.0, 125.0],
                                   tmp_path, "the density test")
    errors = [(points.dvbe[index] / float(bandgap.dvbe_ideal(t)) - 1) * 100
              for index, t in enumerate(points.celsius)]
    report(f"a unit of 25 at 1 uA: {errors[0]:.2f} % at 27 C, {errors[1]:.2f} % at 125 C")
    assert errors[0] == pytest.approx(2.35, abs=0.1)
    assert errors[1] == pytest.approx(4.78, abs=0.1)
