# Error amplifier and loop

import math
from dataclasses import dataclass

import numpy as np

from obeyspec.mosfet import by_density

# pelgrom coefficients of the hv devices, V um
AVT = {"nmos": 7e-3, "pmos": 4.5e-3}

FREQUENCIES = np.logspace(0, 8, 1601)


@dataclass(frozen=True)
class Loop:
    gain_db: float
    unity_hz: float
    phase_margin: float
    dominant_hz: float
    vbp_pole_hz: float
    mirror_pole_hz: float
    zero_hz: float
    dc_gain_db: float


def offset_sigma(pair_area, load_area, gm_pair, gm_load):
    """Input-referred offset sigma of the PMOS pair with its NMOS mirror load, in V."""
    pair = AVT["pmos"] / math.sqrt(pair_area)
    load = AVT["nmos"] / math.sqrt(load_area) * gm_load / gm_pair
    return math.sqrt(2.0) * math.hypot(pair, load)


def first_stage_output(s, p):
    """The admittance of the first stage's output node, with Cc behind Rc."""
    branch = 1 / (p["rc"] + 1 / (s * p["cc"])) if p["cc"] > 0 else 0
    return p["gds_pair"] + p["gds_load"] + s * (p["cgg_second"] + p["c_out"]) + branch


def mirror_pole(s, p):
    """The NMOS mirror's transfer from MN3's drain current to MN4's. MN4's drain answers its
    gate at once with s cdg of the wrong sign, a right-half-plane zero at gm / cdg. The
    diode node charges both gates, less what MN3's own drain hands back (cdg = -dQd/dVg,
    and MN3's drain is its gate)."""
    return (1 - s * p["cdg_load"] / p["gm_load"]) / (
        1 + s * (2 * p["cgg_load"] - p["cdg_load"]) / p["gm_load"])


def loop_gain(frequencies, parts):
    """Loop gain of the reference, broken at the amplifier's input, as a complex array.

    parts holds small-signal values in SI units: gm_pair, gds_pair, cdg_pair, gm_load,
    gds_load, cgg_load, cdg_load (each pair and load device's drain charge against its
    gate), cgg_second, gm_second, gm_unit, cgg_unit, units_on_vbp, rs, cc, rc,
    c_out (first-stage output wiring and drains), r_a, r_b (diode resistances), r1, r2,
    c_a, c_b (core node capacitances to ground), c_bridge (between va and vb), diode_share
    (the mirror diode's current against a branch's, 1 when left out),
    tail_units (the tail's current against a branch's) and tail_tau (the time constant of
    the low-pass ahead of the tail's gate, 0 for none)."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    p = parts

    y_out = first_stage_output(s, p)

    # second stage into the degenerated diode at vbp, then the branch transconductance; a
    # diode that copies a share of the branch current is that much narrower over a longer
    # resistor, so its impedance is that much higher
    z_diode = (p["rs"] + 1 / p["gm_unit"]) / p.get("diode_share", 1.0)
    z_vbp = 1 / (1 / z_diode + s * p["cgg_unit"] * p["units_on_vbp"])
    gm_branch = p["gm_unit"] / (1 + p["gm_unit"] * p["rs"])

    # The core turns a branch current into vb - va. The pair's gates couple va and vb
    # through their gate-source capacitance, since the tail follows the mean of the two.
    y_a = 1 / p["r_a"] + 1 / p["r2"] + s * p["c_a"]
    y_b = 1 / (p["r1"] + p["r_b"]) + 1 / p["r2"] + s * p["c_b"]
    y_bridge = s * p["c_bridge"]
    difference = (y_a - y_b) / (y_a * y_b + y_bridge * (y_a + y_b))

    # Per unit of branch current, the pair turns vb - va into output current through the
    # mirror doublet. The tail is a mirror unit too, so the same current change enters the
    # pair; its half through MP1 reaches the output only through the mirror's pole, and
    # what the mirror has not yet passed appears at the output with the opposite sign.
    mirror = mirror_pole(s, p)
    differential = (p["gm_pair"] - s * p["cdg_pair"]) * 0.5 * (1 + mirror) * difference
    tail = 0.5 * (1 - mirror) * p["tail_units"] / (1 + s * p.get("tail_tau", 0.0))
    return (differential - tail) / y_out * p["gm_second"] * z_vbp * gm_branch


def supply_paths(frequency, parts):
    """Ripple of the branch current per volt of ripple on vdd with the loop open (the second
    stage's gate held), by path, as complex amperes per volt.

    The diode-connected mirror follows vdd, so a branch moves only where the diode's current
    moves or a branch's own output conductance lets the supply through. parts holds, beside
    the loop's parts: gds_second_in and cgd_second (the second stage at its drain voltage in
    the circuit), gm_cascode and gds_cascode, gds_unit and cgd_unit, filter_gds and
    filter_cgg (the tail filter's PMOS in the circuit) and tail_cap (its MIM to vdd)."""
    s = 2j * math.pi * frequency
    p = parts
    share = p.get("diode_share", 1.0)
    y_out = first_stage_output(s, p)

    # vbc follows vdd, so the second stage's drain conductance changes the diode's current,
    # which every branch copies
    drain = p["gds_second_in"] / share

    # each branch against its cascode, whose gate follows vdd
    r_unit = (1 + p["gm_unit"] * p["rs"]) / p["gds_unit"]
    cascoded = 1 / (r_unit * (1 + p["gm_cascode"] / p["gds_cascode"]))

    # vbc couples into the first stage's output through the second stage's gate-drain overlap
    overlap = s * p["cgd_second"] / y_out * p["gm_second"] / share

    # The tail's gate follows vdd through its MIM and vbp through the filter's PMOS, but the
    # filter's own gate capacitance holds it towards vss. The tail's ripple enters the pair
    # in common mode, and its halves differ at the output by the load's output conductance
    # and the mirror's pole.
    held = p["filter_cgg"] / 2 + p["cgd_unit"] * p["tail_units"]
    lag = s * held / (p["filter_gds"] + s * (p["tail_cap"] + held))
    degenerated = 1 + p["gm_unit"] * p["rs"]
    tail = p["tail_units"] * (p["gm_unit"] * lag + p["gds_unit"]) / degenerated
    rejection = (p["gds_load"] + p["gds_pair"]) / p["gm_load"] + 1 - mirror_pole(s, p)
    common = tail / 2 * rejection
    amplifier = common / y_out * p["gm_second"] / share
    return {"second stage's drain conductance": drain, "cascoded branches": cascoded,
            "second stage's gate-drain overlap": overlap,
            "tail through the pair's common mode": amplifier}


def psrr(frequency, parts, r3):
    """PSRR in dB at one frequency: the open loop's ripple of the branch current, reduced by
    the loop, into R3. Returns the figure, the paths and the loop gain there."""
    paths = supply_paths(frequency, parts)
    loop = loop_gain([frequency], parts)[0]
    ripple = r3 * abs(sum(paths.values()) / (1 + loop))
    return -20 * math.log10(ripple), paths, loop


def analyse(parts, frequency, frequencies=FREQUENCIES):
    """The loop's figures, with its gain at frequency (the PSRR row's)."""
    values = loop_gain(frequencies, parts)
    magnitude = 20 * np.log10(np.abs(values))
    phase = np.degrees(np.unwrap(np.angle(values)))
    gain = float(np.interp(math.log10(frequency), np.log10(frequencies), magnitude))

    # unity gain by interpolation on the first downward crossing
    below = np.nonzero(magnitude < 0)[0]
    if len(below) == 0 or below[0] == 0:
        unity, margin = float("nan"), float("nan")
    else:
        k = below[0]
        fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
        log_unity = math.log10(frequencies[k - 1]) + fraction * (
            math.log10(frequencies[k]) - math.log10(frequencies[k - 1]))
        unity = 10 ** log_unity
        margin = 180.0 + float(np.interp(log_unity, np.log10(frequencies), phase))

    p = parts
    dominant = (p["gds_pair"] + p["gds_load"]) / (2 * math.pi * (p["cc"] + p["cgg_second"] + p["c_out"]))
    z_diode = (p["rs"] + 1 / p["gm_unit"]) / p.get("diode_share", 1.0)
    vbp_pole = 1 / (2 * math.pi * z_diode * p["cgg_unit"] * p["units_on_vbp"])
    mirror = p["gm_load"] / (2 * math.pi * (2 * p["cgg_load"] - p["cdg_load"]))
    zero = 1 / (2 * math.pi * p["rc"] * p["cc"]) if p["rc"] > 0 and p["cc"] > 0 else float("inf")
    return Loop(gain, unity, margin, dominant, vbp_pole, mirror, zero,
                float(magnitude[0]))


# ---------------------------------------------------------------- sizing

# The pair's area is set by offset and flicker noise (about 1000 um2 a device), not by its
# current, and at every current that a budget gives it sits in weak inversion.
PAIR = (80e-6, 14e-6)
# the NMOS load and the second stage share one inversion level, so the second stage's
# current follows the load's by their widths
LOAD_DENSITY = 2.25e-6
LOAD_LENGTHS = tuple(length * 1e-6 for length in (8, 12, 16, 20, 24, 32, 40, 56, 80))
SECOND_LENGTH = 10e-6
CAP_SIDES = tuple(side * 1e-6 for side in range(14, 82, 2))
RC_SEGMENTS = tuple(range(0, 25))


def loads(current):
    """The load's candidates: one inversion level, each gate length of LOAD_LENGTHS."""
    return [by_density(current, LOAD_DENSITY, length) for length in LOAD_LENGTHS]


def second_size(current):
    return by_density(current, LOAD_DENSITY, SECOND_LENGTH)


def choose_load(offsets, target):
    """The shortest load whose offset meets the target, or else the longest."""
    return next((index for index, sigma in enumerate(offsets) if sigma <= target),
                len(offsets) - 1)


def compensate(parts_of, points, capacitance, unit_ohm, margin_floor, frequency):
    """Cc (side of a square MIM) and Rc (segments) for the most loop gain at frequency that
    keeps the least margin over points at margin_floor, or else the largest least margin.
    parts_of(point, cc, rc) gives the loop's parts at one point."""
    best = None
    for cap_side in CAP_SIDES:
        cc = cap_side ** 2 * capacitance
        for segments in RC_SEGMENTS:
            results = [analyse(parts_of(point, cc, segments * unit_ohm), frequency)
                       for point in points]
            if any(math.isnan(result.phase_margin) for result in results):
                continue
            worst_gain = min(result.gain_db for result in results)
            worst_margin = min(result.phase_margin for result in results)
            score = (1, worst_gain) if worst_margin >= margin_floor else (0, worst_margin)
            if best is None or score > best[0]:
                best = (score, cap_side, segments)
    if best is None:
        return None
    return best[1], best[2]
