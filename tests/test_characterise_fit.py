# The fits of obeyspec characterise, on points made from the laws themselves

import numpy as np
import pytest

from obeyspec import bandgap, characterise
from obeyspec.characterise import CharacteriseError, Points

CELSIUS = np.arange(-40.0, 126.0, 15.0)
KELVINS = bandgap.kelvin(CELSIUS)


def corner_points(corner, vg0, eta, vbe0, n0, n1):
    return Points(corner=corner, celsius=tuple(CELSIUS),
                  vbe=tuple(bandgap.vbe_law(KELVINS, vg0, eta, vbe0)),
                  dvbe=tuple(bandgap.dvbe_law(KELVINS, n0, n1)))


# ---------------------------------------------------------------- the laws

def test_the_vbe_fit_returns_the_parameters_it_was_made_from():
    vbe = bandgap.vbe_law(KELVINS, 1.17, 3.5, 0.65)
    fit = characterise.fit_vbe(CELSIUS, vbe)
    assert fit["vg0"] == pytest.approx(1.17, abs=1e-7)
    assert fit["eta"] == pytest.approx(3.5, abs=1e-5)
    assert fit["vbe0"] == pytest.approx(0.65, abs=1e-7)
    assert fit["residual"] < 1e-9


def test_the_vbe_fit_agrees_with_linear_least_squares_on_noisy_points():
    # the law is linear in VG0, eta and Vbe0, so numpy's lstsq gives a second answer
    noise = np.random.default_rng(7).normal(0.0, 50e-6, CELSIUS.size)
    vbe = bandgap.vbe_law(KELVINS, 1.0, 4.0, 0.66) + noise
    fit = characterise.fit_vbe(CELSIUS, vbe)
    ratio = KELVINS / bandgap.T0
    columns = np.column_stack([1.0 - ratio,
                               -bandgap.thermal_voltage(KELVINS) * np.log(ratio),
                               ratio])
    (vg0, eta, vbe0), *_ = np.linalg.lstsq(columns, vbe, rcond=None)
    assert fit["vg0"] == pytest.approx(vg0, abs=1e-6)
    assert fit["eta"] == pytest.approx(eta, abs=1e-4)
    assert fit["vbe0"] == pytest.approx(vbe0, abs=1e-7)
    assert fit["residual"] == pytest.approx(np.max(np.abs(columns @ [vg0, eta, vbe0] - vbe)),
                                            abs=1e-8)


def test_the_dvbe_fit_returns_the_parameters_it_was_made_from():
    dvbe = bandgap.dvbe_law(KELVINS, 1.0237, 1.71e-4)
    fit = characterise.fit_dvbe(CELSIUS, dvbe)
    assert fit["n0"] == pytest.approx(1.0237, abs=1e-9)
    assert fit["n1"] == pytest.approx(1.71e-4, rel=1e-6)
    assert fit["residual"] < 1e-10


def test_an_ideal_pair_has_unit_ideality_and_no_slope_of_it():
    fit = characterise.fit_dvbe(CELSIUS, bandgap.dvbe_ideal(CELSIUS))
    assert fit["n0"] == pytest.approx(1.0, abs=1e-9)
    assert abs(fit["n1"]) < 1e-10


def test_the_dvbe_slope_of_an_ideal_pair_is_k_over_q_ln8():
    slope = bandgap.dvbe_slope(300.0, 1.0, 0.0)
    assert slope == pytest.approx(8.617333e-5 * np.log(8), rel=1e-6)


# ---------------------------------------------------------------- worst residual

@pytest.mark.parametrize("residuals, worst", [([1e-3, -2e-3], 2e-3), ([-2e-3, 1e-3], 2e-3),
                                              ([3e-3, -1e-3], 3e-3), ([-1e-3, 3e-3], 3e-3)])
def test_the_largest_residual_is_taken_by_size_in_either_order(residuals, worst):
    assert characterise.largest_residual(residuals) == worst


@pytest.mark.parametrize("residuals", [[], [1e-3, float("nan")], [float("inf")]])
def test_missing_or_garbled_residuals_fail(residuals):
    with pytest.raises(CharacteriseError):
        characterise.largest_residual(residuals)


# ---------------------------------------------------------------- bad points

def test_four_points_fit_and_three_do_not():
    vbe = bandgap.vbe_law(KELVINS, 1.1, 3.0, 0.66)
    characterise.fit_vbe(CELSIUS[:4], vbe[:4])
    with pytest.raises(CharacteriseError, match="3 points"):
        characterise.fit_vbe(CELSIUS[:3], vbe[:3])


@pytest.mark.parametrize("celsius, values, words", [
    ([0, 10, 20, 30], [0.7, 0.69, 0.68], "4 temperatures against 3"),
    ([0, 10, 20, 30], [0.7, 0.69, float("nan"), 0.67], "finite"),
    ([0, 10, 10, 30], [0.7, 0.69, 0.68, 0.67], "twice"),
])
def test_garbled_points_fail(celsius, values, words):
    with pytest.raises(CharacteriseError, match=words):
        characterise.fit_vbe(celsius, values)
    with pytest.raises(CharacteriseError, match=words):
        characterise.fit_dvbe(celsius, [value / 10 for value in values])


# ---------------------------------------------------------------- corners

def test_the_corner_order_does_not_change_any_corner_fit():
    runs = [corner_points("typ", 0.981, 4.14, 0.6654, 1.0237, 1.713e-4),
            corner_points("fast", 0.9807, 4.16, 0.6593, 1.0236, 1.718e-4),
            corner_points("slow", 0.9815, 4.11, 0.6734, 1.0238, 1.707e-4)]
    forward = characterise.fit_corners(runs)
    backward = characterise.fit_corners(list(reversed(runs)))
    assert list(forward) == ["typ", "fast", "slow"]
    assert list(backward) == ["slow", "fast", "typ"]
    for corner in forward:
        assert forward[corner] == backward[corner]
    assert forward["fast"].vbe0 == pytest.approx(0.6593, abs=1e-7)
    assert forward["slow"].vbe0 == pytest.approx(0.6734, abs=1e-7)


def test_a_corner_given_twice_fails():
    run = corner_points("typ", 0.981, 4.14, 0.6654, 1.0237, 1.713e-4)
    with pytest.raises(CharacteriseError, match="twice"):
        characterise.fit_corners([run, run])
