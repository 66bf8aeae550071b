# Spread of vref from the array, against an ngspice Monte Carlo run

import math
import subprocess
import time
import tomllib

import pytest

from obeyspec import kit, ngspice, spread

DESIGN = "design/ref_pmu.toml"
NETLIST = "build/netlist/hbt_array.spice"
RUNS = "build/tests/spread"
SAMPLES = 200
SEED = 1
AGREEMENT = 0.15  # prediction against simulation, relative
FIGURE_TOLERANCE = 0.005  # the design's array_pct against the formula, relative


# ---------------------------------------------------------------- inputs

# Each test reads its inputs in its own body, so that a missing one fails the test
# rather than erroring in a fixture.

def design_value(values, path, key):
    """One dotted key of the design file, or a failure that names it."""
    node = values
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            pytest.fail(f"{path} has no {key}; run obeyspec size ref again to write it")
        node = node[part]
    return node


def read_design(repo_root):
    path = repo_root / DESIGN
    if not path.is_file():
        pytest.fail(f"{path} is missing, so the array spread cannot be checked; "
                    "write it with obeyspec size ref")
    values = tomllib.loads(path.read_text())
    keys = dict(m="array.m", r1="core.r1_ohm", r2="core.r2_ohm", r3="core.r3_ohm",
                vref_hot="core.vref_hot_v", celsius="spread.temp_c",
                current="spread.array_q1_current_a", array_pct="spread.array_pct")
    return {name: design_value(values, path, key) for name, key in keys.items()}


def find_netlist(repo_root):
    path = repo_root / NETLIST
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists first")
    return path


def find_library():
    try:
        return kit.hbt_library(kit.root())
    except kit.KitError as failure:
        pytest.fail(f"the HBT models are not available: {failure}")


# ---------------------------------------------------------------- the formula

def test_hand_value():
    # T = 398.15 K, so VT = 8.61733e-5 V/K x 398.15 K = 34.310 mV
    # Q1 term: (5.13 x 0.1)^2 / 25 = 0.263169 / 25 = 0.01052676
    # Q2 term: (4.55 x 0.1)^2 / 200 = 0.207025 / 200 = 0.00103513
    # sqrt(0.01156189) = 0.107526, so sigma = 34.310 mV x 0.107526 = 3.6892 mV
    sigma = spread.array_sigma(125, 4.55, 0.58, 25)
    assert sigma == pytest.approx(3.6892e-3, rel=1e-3)


def test_sigma_falls_as_one_over_root_m():
    ratio = spread.array_sigma(125, 4.55, 0.58, 9) / spread.array_sigma(125, 4.55, 0.58, 25)
    assert ratio == pytest.approx(5 / 3, rel=1e-12)


def test_sigma_follows_the_area_sigma_and_the_temperature():
    assert spread.array_sigma(125, 4.55, 0.58, 25, area_sigma=0.2) == \
        pytest.approx(2 * spread.array_sigma(125, 4.55, 0.58, 25), rel=1e-12)
    assert spread.array_sigma(27, 4.55, 0.58, 25) / spread.array_sigma(125, 4.55, 0.58, 25) \
        == pytest.approx(300.15 / 398.15, rel=1e-12)


@pytest.mark.parametrize("temp_c, r3_over_r1, r3_over_r2, m", [
    (125, 4.55, 0.58, 0),
    (125, 4.55, 0.58, -25),
    (125, 4.55, 0.58, 2.5),
    (125, -4.55, 0.58, 25),
    (125, 4.55, -0.58, 25),
    (125, math.nan, 0.58, 25),
    (-300, 4.55, 0.58, 25),
], ids=["m-zero", "m-negative", "m-fraction", "r1-ratio-negative", "r2-ratio-negative",
        "ratio-nan", "below-0-kelvin"])
def test_bad_inputs_are_refused(temp_c, r3_over_r1, r3_over_r2, m):
    with pytest.raises(ValueError):
        spread.array_sigma(temp_c, r3_over_r1, r3_over_r2, m)


# ---------------------------------------------------------------- the deck

def test_deck_holds_the_array_and_one_thread(tmp_path):
    text = spread.monte_carlo_deck(tmp_path / "cell.spice", tmp_path / "models.lib",
                                   1.36e-6, 200, 1, 125)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert f".lib {tmp_path / 'models.lib'} hbt_typ_mismatch" in lines
    assert f".include {tmp_path / 'cell.spice'}" in lines
    assert "Xdut va vq2 0 hbt_array" in lines
    assert "Iq1 0 va DC 1.36e-06" in lines
    assert "Iq2 0 vq2 DC 1.36e-06" in lines
    assert "set num_threads=1" in lines
    assert "  option temp=125.0" in lines
    assert "while sample < 200" in lines


@pytest.mark.parametrize("samples, seed", [(1, 1), (200, 0), (200, 5000), (2.5, 1)],
                         ids=["one-sample", "seed-zero", "seed-too-large", "samples-fraction"])
def test_deck_refuses_bad_runs(tmp_path, samples, seed):
    with pytest.raises(ValueError):
        spread.monte_carlo_deck(tmp_path / "cell.spice", tmp_path / "models.lib",
                                1.36e-6, samples, seed, 125)


def test_samples_differ_and_a_seed_repeats(repo_root, tmp_path, report):
    netlist = find_netlist(repo_root)
    library = find_library()

    def run(seed, folder):
        return spread.array_monte_carlo(netlist, library, 1.36e-6, 55.1e3, 440e3, 255e3,
                                        samples=3, seed=seed, folder=tmp_path / folder)

    first = run(1, "first")
    again = run(1, "again")
    other = run(2, "other")
    report(f"seed 1: va = {[f'{v:.6f}' for v in first.va]} V, twice; "
           f"seed 2: va = {[f'{v:.6f}' for v in other.va]} V")
    assert first.va[0] != first.va[1] and first.vq2[0] != first.vq2[1]
    assert first.va == again.va and first.vq2 == again.vq2
    assert not set(first.va) & set(other.va)


# ---------------------------------------------------------------- garbled output

def fake_ngspice(monkeypatch, output):
    def canned(arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, stdout=output, stderr="")
    monkeypatch.setattr(ngspice, "executable", lambda: "ngspice")
    monkeypatch.setattr(ngspice.subprocess, "run", canned)


def run_on_fake(tmp_path):
    (tmp_path / "cell.spice").write_text("")
    (tmp_path / "models.lib").write_text("")
    return spread.array_monte_carlo(tmp_path / "cell.spice", tmp_path / "models.lib",
                                    1.36e-6, 55.1e3, 440e3, 255e3, samples=2,
                                    folder=tmp_path / "run")


GOOD = ("va_0 = 4.17847e-01\nvq2_0 = 3.43213e-01\ntemp_0 = 125\n"
        "va_1 = 4.18577e-01\nvq2_1 = 3.43529e-01\ntemp_1 = 125\n")


def test_well_formed_output_is_read(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, GOOD)
    result = run_on_fake(tmp_path)
    vref = 255e3 * ((0.417847 - 0.343213) / 55.1e3 + 0.417847 / 440e3)
    assert result.vref[0] == pytest.approx(vref, rel=1e-12)
    assert result.relative_sigma == pytest.approx(result.sigma / result.mean, rel=1e-12)


@pytest.mark.parametrize("output, failure", [
    (GOOD.replace("va_1 = 4.18577e-01", "va_1 = 4.18x77e-01"), ngspice.NgspiceError),
    (GOOD.replace("vq2_1 = 3.43529e-01", "vq2_1 = nan"), ngspice.NgspiceError),
    (GOOD.replace("va_1 = 4.18577e-01\n", ""), ngspice.NgspiceError),
    (GOOD + "Error: singular matrix\n", ngspice.NgspiceError),
    (GOOD.replace("temp_1 = 125", "temp_1 = 27"), spread.SpreadError),
    (GOOD.replace("4.18577e-01", "4.17847e-01").replace("3.43529e-01", "3.43213e-01"),
     spread.SpreadError),
], ids=["garbled-number", "nan", "missing-sample", "error-line", "wrong-temperature",
        "samples-equal"])
def test_bad_output_fails(tmp_path, monkeypatch, output, failure):
    fake_ngspice(monkeypatch, output)
    with pytest.raises(failure):
        run_on_fake(tmp_path)


# ---------------------------------------------------------------- the design

def test_a_missing_design_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="ref_pmu.toml is missing"):
        read_design(tmp_path)


def test_a_design_without_a_key_fails(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / DESIGN).write_text("[array]\nm = 25\n")
    with pytest.raises(pytest.fail.Exception, match="has no core.r1_ohm"):
        read_design(tmp_path)


def test_the_design_array_figure_is_the_formula(repo_root, report):
    design = read_design(repo_root)
    sigma = spread.array_sigma(design["celsius"], design["r3"] / design["r1"],
                               design["r3"] / design["r2"], design["m"])
    expected = sigma / design["vref_hot"] * 100
    report(f"array_pct {design['array_pct']:.4f} % in the design, {expected:.4f} % from "
           f"the formula at {design['celsius']:g} C with vref {design['vref_hot']:.5f} V")
    assert design["array_pct"] == pytest.approx(expected, rel=FIGURE_TOLERANCE)


def test_array_spread_matches_the_prediction(repo_root, report):
    design = read_design(repo_root)
    netlist = find_netlist(repo_root)
    library = find_library()

    # run the samples and time them
    report(f"{SAMPLES} samples of hbt_array (M = {design['m']}) at {design['celsius']:g} C, "
           f"{design['current'] * 1e6:.3f} uA a unit, seed {SEED}")
    start = time.monotonic()
    result = spread.array_monte_carlo(netlist, library, design["current"], design["r1"],
                                      design["r2"], design["r3"], samples=SAMPLES, seed=SEED,
                                      temp_c=design["celsius"], folder=repo_root / RUNS)
    took = time.monotonic() - start

    sigma = spread.array_sigma(design["celsius"], design["r3"] / design["r1"],
                               design["r3"] / design["r2"], design["m"])
    predicted = sigma / result.mean

    # compare with the formula over the simulated mean
    report(f"vref mean {result.mean:.5f} V, sigma {result.sigma * 1e3:.4f} mV, "
           f"sigma/mean {result.relative_sigma * 100:.4f} % simulated against "
           f"{predicted * 100:.4f} % predicted ({sigma * 1e3:.4f} mV), in {took:.1f} s")
    assert result.relative_sigma == pytest.approx(predicted, rel=AGREEMENT)
    # the run is held by its count, every sample in one ngspice deck, and its time is reported
    assert (repo_root / RUNS / f"hbt_array_mc_{design['celsius']:g}c.cir").is_file()
    assert len(result.vref) == SAMPLES
