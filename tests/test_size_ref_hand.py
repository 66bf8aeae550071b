# Equations of obeyspec size ref against hand calculations

import cmath
import math
import tomllib

import pytest

from obeyspec import amplifier, core, mosfet, reference, startup


@pytest.fixture(scope="module")
def design(repo_root):
    path = repo_root / "design" / "ref_pmu.toml"
    assert path.is_file(), "design/ref_pmu.toml is missing; run obeyspec size ref first"
    return tomllib.loads(path.read_text())


def test_r1_carries_dvbe_as_the_ptat_current(design):
    # R1 = dVbe / I_P at 27 C
    values = design["core"]
    assert values["dvbe_v"] / values["r1_ohm"] == pytest.approx(values["i_p_a"], rel=1e-3)


def test_vref_is_r3_times_the_branch_current(design):
    # vref = R3 (I_P + Vbe1 / R2)
    values = design["core"]
    branch = values["i_p_a"] + values["vbe1_v"] / values["r2_ohm"]
    assert values["vref_v"] == pytest.approx(values["r3_ohm"] * branch, rel=1e-3)


def test_the_segment_follows_the_kit_formula():
    # 260 ohm/sq x 17.48 um / 1.006 um + 70 ohm of contacts = 4588 ohm
    assert core.MATERIALS["rppd"].segment(17.48e-6, 1e-6) == pytest.approx(4588.0, abs=1.0)


def test_the_resistors_hold_their_tc_one_way():
    # +170 ppm/K body over 98 K lifts the body by 1.67 %, less the contacts' fall
    hot = core.MATERIALS["rppd"].segment(17.48e-6, 1e-6, "typ", 125.0)
    body = 260 * 17.48 / 1.006 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
    contacts = 70 * (1 - 950e-6 * 98)
    assert hot == pytest.approx(body + contacts, rel=1e-6)


def test_the_degeneration_drops_about_0_3_v(design):
    resistors = design["resistors"]
    drop = resistors["degeneration_segments"] * resistors["segment_ohm"] * \
        design["core"]["i_branch_a"]
    assert 0.28 < drop < 0.32


def test_quantisation_picks_the_nearest_counts():
    n1, n2, n3, _, error = reference.quantise(60e3, 480e3, 300e3, core.MATERIALS["rppd"],
                                              counts=range(4, 5))
    assert (n1, n2, n3) == (4, 32, 20) and error == pytest.approx(0.0, abs=1e-9)


def test_the_row_spreads_each_resistor_with_a_dummy_at_each_end():
    row = reference.interleave({"R1": 2, "R2A": 4})
    assert row[0] == row[-1] == "dummy"
    assert row[1:-1].count("R1") == 2 and row[1:-1].count("R2A") == 4


def test_the_offset_by_hand():
    # pair 4.5 mV um / sqrt(100) = 0.45 mV, load 7 mV um / sqrt(49) x 0.5 = 0.5 mV
    sigma = amplifier.offset_sigma(100.0, 49.0, 2e-6, 1e-6)
    assert sigma == pytest.approx(math.sqrt(2) * math.hypot(0.45e-3, 0.5e-3), rel=1e-9)


PARTS = dict(gm_pair=20e-6, gds_pair=1e-9, gm_load=10e-6, gds_load=1e-9, cgg_load=1e-16,
             cdg_pair=0.0, cdg_load=0.0,
             cgg_second=0.0, gm_second=10e-6, gm_unit=10e-6, cgg_unit=1e-18, units_on_vbp=1,
             rs=100e3, cc=10e-12, rc=0.0, c_out=0.0, r_a=26e3, r_b=26e3, r1=55e3, r2=450e3,
             c_a=1e-18, c_b=1e-18, c_bridge=1e-18, tail_units=1.0)


def test_the_loop_gain_at_low_frequency_by_hand():
    # gm1 / (gds2 + gds4) x gm5 (Rs + 1/gm) x gm / (1 + gm Rs) x (Zb - Za)
    stage1 = 20e-6 / 2e-9
    stage2 = 10e-6 * (100e3 + 1e5)
    branch = 10e-6 / (1 + 10e-6 * 100e3)
    z_a = 1 / (1 / 26e3 + 1 / 450e3)
    z_b = 1 / (1 / (55e3 + 26e3) + 1 / 450e3)
    hand = stage1 * stage2 * branch * (z_b - z_a)
    value = amplifier.loop_gain([1e-3], PARTS)[0]
    assert value.real == pytest.approx(hand, rel=1e-4) and value.real > 0


def test_a_single_pole_gives_unity_at_gain_times_pole():
    result = amplifier.analyse(PARTS, 1e3)
    dc = 10 ** (result.dc_gain_db / 20)
    pole = 2e-9 / (2 * math.pi * 10e-12)
    assert result.dominant_hz == pytest.approx(pole, rel=1e-9)
    assert result.unity_hz == pytest.approx(dc * pole, rel=0.02)
    assert result.phase_margin == pytest.approx(90.0, abs=2.0)


def test_the_mirror_has_its_pole_and_its_right_half_plane_zero_by_hand():
    # gm 6 uS, each gate 3 pF, the drain's charge 1 pF: the diode node holds 3 + 3 - 1 = 5 pF,
    # so the pole lies at 6 uS / (2 pi 5 pF) = 191.0 kHz, and the zero at
    # 6 uS / (2 pi 1 pF) = 954.9 kHz; at the zero the transfer is (1 - j) / (1 + j 5), in
    # magnitude sqrt(2) / sqrt(26) and lagging by 45 + atan(5) = 123.7 degrees
    parts = dict(gm_load=6e-6, cgg_load=3e-12, cdg_load=1e-12)
    zero = 6e-6 / (2 * math.pi * 1e-12)
    value = amplifier.mirror_pole(2j * math.pi * zero, parts)
    assert abs(value) == pytest.approx(math.sqrt(2 / 26), rel=1e-9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-(45 + math.degrees(math.atan(5))),
                                                           abs=1e-6)
    pole = amplifier.mirror_pole(2j * math.pi * 6e-6 / (2 * math.pi * 5e-12), parts)
    assert abs(pole) == pytest.approx(abs(1 - 1j / 5) / math.sqrt(2), rel=1e-9)


def test_the_pairs_drain_charge_delays_the_loop_as_a_right_half_plane_zero():
    # the pair's zero at 20 uS / (2 pi 1 pF) = 3.18 MHz takes atan(0.1) = 5.7 degrees at a
    # tenth of it, and leaves the magnitude sqrt(1.01) times larger (the mirror, whose pole lies
    # near 8 GHz, moves it by a few parts in a million)
    zero = 20e-6 / (2 * math.pi * 1e-12)
    plain = amplifier.loop_gain([zero / 10], PARTS)[0]
    delayed = amplifier.loop_gain([zero / 10], dict(PARTS, cdg_pair=1e-12))[0]
    ratio = delayed / plain
    assert abs(ratio) == pytest.approx(math.sqrt(1.01), rel=1e-5)
    assert math.degrees(cmath.phase(ratio)) == pytest.approx(-math.degrees(math.atan(0.1)),
                                                           abs=1e-4)


# ---------------------------------------------------------------- start-up device

@pytest.mark.parametrize("drive, branch, weak", [
    (2.249e-6, 2.25e-6, True),     # just short of the branch current
    (2.251e-6, 2.25e-6, False),    # just past it
    (2.25e-6, 2.249e-6, False),
    (2.249e-6, 2.251e-6, True),
])
def test_the_dead_zone_drive_must_carry_the_branch_current(drive, branch, weak):
    assert startup.too_weak(drive, branch) is weak


@pytest.mark.parametrize("drive, branch", [(float("nan"), 2e-6), (1e-6, 0.0), (-1e-9, 2e-6),
                                           (None, 2e-6)])
def test_the_drive_check_refuses_garbled_currents(drive, branch):
    with pytest.raises(ValueError):
        startup.too_weak(drive, branch)


@pytest.mark.parametrize("order", [1, -1], ids=["strongest last", "strongest first"])
def test_the_starter_is_sized_where_it_is_strongest(order):
    # 4 uA at 10 um against 2 uA and 3 uA against 2.5 uA: the first pair is the stronger, at
    # the branch current the starter is 10 * 2 / 1 = 20 um long
    pairs = [(4e-6, 2e-6), (3e-6, 2.5e-6)][::order]
    assert startup.STARTER_CEILING == 1.0
    assert startup.starter(pairs) == pytest.approx((startup.LEAST_WIDTH, 20e-6))


def test_a_short_starter_is_widened():
    # the probe carries 0.12 times the branch current at 10 um, so the branch current at
    # 1.2 um, drawn 0.5 um wide at 2 um
    assert startup.starter([(1.2e-7, 1e-6)]) == pytest.approx((0.5e-6, 2e-6))


@pytest.mark.parametrize("pairs", [[], [(float("nan"), 2e-6)], [(1e-6, 0.0)], [(-1e-9, 2e-6)],
                                   [(None, 2e-6)], [(4e-6, 2e-6), (1e-6, float("inf"))]])
def test_the_starter_refuses_garbled_currents(pairs):
    with pytest.raises(ValueError):
        startup.starter(pairs)


# ---------------------------------------------------------------- sizes from currents

def test_a_device_at_its_inversion_level():
    # 2.25 uA at 4.5 uA a square is half a square, 5 um wide on a 10 um gate
    assert mosfet.by_density(2.25e-6, 4.5e-6, 10e-6) == (5e-6, 10e-6)


@pytest.mark.parametrize("current, size", [
    (0.9e-6, (0.3e-6, 33.33e-6)),  # 0.27 um would be too narrow, so 0.009 squares at 0.3 um
    (1.0e-6, (0.3e-6, 30e-6)),     # exactly the least width
    (1.1e-6, (0.33e-6, 30e-6)),    # just past it
])
def test_a_narrow_device_takes_a_longer_gate(current, size):
    # at 100 uA a square on a 30 um gate, W = I / 100 uA x 30 um
    width, length = mosfet.by_density(current, 100e-6, 30e-6)
    assert (width, length) == pytest.approx(size, rel=1e-6)


@pytest.mark.parametrize("current, density, length", [(0.0, 1e-6, 1e-6), (1e-6, -1e-6, 1e-6),
                                                      (1e-6, 1e-6, 0.0), (float("nan"), 1e-6,
                                                                          1e-6)])
def test_a_size_refuses_a_current_density_or_length_that_is_not_positive(current, density,
                                                                         length):
    with pytest.raises(mosfet.MosfetError):
        mosfet.by_density(current, density, length)


def test_the_kick_by_hand():
    # 8.66 pF lifted by 0.79 V within a tenth of 100 us needs 684 nA; at 1 uA on a 10 um gate
    # the device is 10 x 1 / 0.684 = 14.62 um long
    size, current = startup.kick(8.66e-12, 0.79, 100e-6, 1e-6)
    assert current == pytest.approx(8.66e-12 * 0.79 / 10e-6, rel=1e-9)
    assert size == pytest.approx((0.3e-6, 14.62e-6), abs=0.01e-6)


def test_the_pull_up_sets_a_fifth_of_the_sensed_copy():
    # 120 nA of Q3 copy is sensed as 240 nA; a fifth is 48 nA, from 300 nA at 100 um
    sizes = startup.size(120e-9, 300e-9)
    assert startup.sense_current(120e-9, sizes) == pytest.approx(240e-9, rel=1e-6)
    assert startup.threshold(300e-9, sizes.pull_up) == pytest.approx(48e-9, rel=1e-3)
    assert sizes.pull_up == pytest.approx((0.3e-6, 625e-6), rel=1e-6)


@pytest.mark.parametrize("corner", core.CORNERS)
def test_the_root_searchs_vbe_equals_the_device_law_to_the_last_bit(repo_root, corner):
    # solve() calls the scalar form about a million times in a sizing, and the committed
    # views are compared to the digit, so both forms must give the same floats
    devices, _ = core.load_devices(repo_root / "tests" / "cases" / "npn13G2.toml")
    device = devices[corner]
    for celsius in (-40.0, 27.0, 125.0):
        kelvins = 273.15 + celsius
        scalar = device.vbe_at(kelvins)
        for current in (3e-10, device.current, 7.3e-8, 2e-6):
            assert scalar(current) == float(device.vbe(kelvins, current))
    # and it follows the current at all: a decade adds n VT ln 10, about 60 mV at 27 C
    at_room = device.vbe_at(300.15)
    assert at_room(1e-6) - at_room(1e-7) == pytest.approx(
        device.ideality(300.15) * 0.025865 * math.log(10), rel=1e-3)
