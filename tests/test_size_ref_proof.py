# Predictions of obeyspec size ref against ngspice on the generated schematic

import re
import tomllib

import numpy as np
import pytest

from obeyspec import curves, kit, ngspice
from obeyspec.curves import deck

NETLIST = "build/netlist/ref_pmu.spice"
DESIGN = "design/ref_pmu.toml"


@pytest.fixture(scope="module")
def design(repo_root):
    path = repo_root / DESIGN
    assert path.is_file(), f"{DESIGN} is missing; run obeyspec size ref first"
    return tomllib.loads(path.read_text())


@pytest.fixture(scope="module")
def netlist(repo_root):
    path = repo_root / NETLIST
    assert path.is_file(), f"{NETLIST} is missing; run make netlists first"
    return path.read_text()


def run(text, folder, name, expect):
    return ngspice.run(text, folder, name=name, expect=expect, osdi=kit.osdi_files(kit.root()))


def box_tc(design, temps, vref):
    return curves.box_tc(temps, vref, design["bench"]["temp_nominal_c"])


@pytest.fixture(scope="module")
def typical_curve(repo_root, design, netlist):
    folder = repo_root / "build" / "tests" / "size_ref"
    values = run(deck(netlist, design, "typ", 3.3, curves.sweep_control(design)),
                 folder, "tc_typ.cir", curves.expected(design))
    return curves.curve(design, values)


def test_vref_at_27_c_lies_within_1_percent_of_the_prediction(design, typical_curve, report):
    temps, vref, _ = typical_curve
    simulated = float(np.interp(27.0, temps, vref))
    predicted = design["core"]["vref_v"]
    report(f"vref at typ, 3.3 V, 27 C: {simulated:.5f} V simulated, {predicted:.5f} V predicted")
    assert 0.55 < simulated < 0.65
    assert abs(simulated / predicted - 1) < 0.01


def zero_slopes(temps, vref):
    """Every temperature where the simulated vref(T) turns, with its kind, by the sign
    changes of its slope between neighbouring points. The printed vref holds six figures,
    so near a turn the slope can read 0 over a few steps; the turn then lies in the middle
    of that flat run."""
    slopes = np.diff(vref)
    middles = (temps[:-1] + temps[1:]) / 2
    moving = [index for index in range(len(slopes)) if slopes[index] != 0]
    found = []
    for here, there in zip(moving, moving[1:]):
        if slopes[here] * slopes[there] < 0:
            if there == here + 1:
                fraction = slopes[here] / (slopes[here] - slopes[there])
                celsius = middles[here] + fraction * (middles[there] - middles[here])
            else:
                celsius = (middles[here] + middles[there]) / 2
            found.append((float(celsius), "maximum" if slopes[here] > 0 else "minimum"))
    return found


@pytest.mark.parametrize("slopes, expected", [
    ([1.0, 0.5, -0.5, -1.0], [(2.0, "maximum")]),
    ([-1.0, -0.5, 0.5, 1.0], [(2.0, "minimum")]),
    ([1.0, -1.0, 1.0], [(1.0, "maximum"), (2.0, "minimum")]),
    ([1.0, 0.0, 0.0, -1.0], [(2.0, "maximum")]),
    ([1.0, 2.0, 3.0], [])])
def test_the_zero_slopes_of_a_curve(slopes, expected):
    temps = np.arange(len(slopes) + 1, dtype=float)
    vref = np.concatenate([[0.0], np.cumsum(slopes)])
    assert zero_slopes(temps, vref) == [(pytest.approx(celsius), kind)
                                        for celsius, kind in expected]


def test_each_zero_slope_lies_within_10_c_of_the_prediction(design, typical_curve, report):
    temps, vref, _ = typical_curve
    simulated = zero_slopes(temps, vref)
    predicted = list(zip(design["core"]["zero_slope_c"], design["core"]["zero_slope_kind"]))
    report(f"zero slopes at typ, 3.3 V: simulated "
           f"{', '.join(f'{kind} at {celsius:.1f} C' for celsius, kind in simulated)}; "
           f"predicted {', '.join(f'{kind} at {celsius:.1f} C' for celsius, kind in predicted)}; "
           f"T0 {design['core']['t0_c']:.1f} C predicted; box TC "
           f"{box_tc(design, temps, vref):.1f} "
           f"ppm/C simulated, {design['core']['tc_ppm']:.1f} predicted")
    assert simulated, "the simulated curve has no zero slope"
    for celsius, kind in simulated:
        near = [value for value, other in predicted if other == kind]
        assert near and min(abs(value - celsius) for value in near) <= 10, (celsius, kind)
    highest = max(simulated, key=lambda point: np.interp(point[0], temps, vref))
    assert abs(highest[0] - design["core"]["t0_c"]) <= 10


@pytest.fixture(scope="module", params=["slow", "fast"])
def corner_curve(request, repo_root, design, netlist):
    folder = repo_root / "build" / "tests" / "size_ref"
    values = run(deck(netlist, design, request.param, 3.3,
                      curves.sweep_control(design)), folder,
                 f"tc_{request.param}.cir", curves.expected(design))
    return request.param, curves.curve(design, values)


def check_curve(design, corner, temps, vref, report):
    predicted = design["curves"][corner]["vref_v"]
    report_temps = design["core"]["report_temps_c"]
    simulated = np.interp(report_temps, temps, vref)
    errors = (np.asarray(predicted) / simulated - 1) * 100
    report(f"{corner}, 3.3 V: vref "
           + ", ".join(f"{value:.5f} ({error:+.3f} %) at {celsius:g} C"
                       for celsius, value, error in zip(report_temps, simulated, errors))
           + f"; box TC {box_tc(design, temps, vref):.1f} ppm/C simulated, "
             f"{design['curves'][corner]['tc_ppm']:.1f} predicted")
    assert np.all(np.abs(errors) < 0.1)


def test_the_predicted_vref_lies_within_a_tenth_of_a_percent_at_typ(design, typical_curve,
                                                                    report):
    temps, vref, _ = typical_curve
    check_curve(design, "typ", temps, vref, report)


def test_the_predicted_vref_lies_within_a_tenth_of_a_percent_at_the_corners(design,
                                                                            corner_curve,
                                                                            report):
    corner, (temps, vref, _) = corner_curve
    check_curve(design, corner, temps, vref, report)


def scaled_r2(netlist_text, factor):
    """A test-only copy with every R2a and R2b segment lengthened by factor."""
    def lengthen(match):
        return f"{match.group(1)}l={float(match.group(2)) * factor:.6g}u"
    pattern = re.compile(r"^(XR2[AB]_\d+ .*?)l=([0-9.]+)u", re.MULTILINE)
    text, count = pattern.subn(lengthen, netlist_text)
    assert count > 0, "the netlist holds no R2A or R2B segment"
    return text


def test_the_tool_ratio_lies_within_2_percent_of_the_simulated_best(repo_root, design, netlist,
                                                                    report):
    folder = repo_root / "build" / "tests" / "size_ref"
    factors = [0.95 + 0.01 * index for index in range(11)]
    segments = design["resistors"]
    drawn = segments["r2a_segments"] / segments["r1_segments"]
    tcs = []
    for factor in factors:
        values = run(deck(scaled_r2(netlist, factor), design, "typ", 3.3,
                          curves.sweep_control(design, 5)), folder,
                     f"r2_{factor:.2f}.cir", curves.expected(design, 5))
        temps, vref, _ = curves.curve(design, values, 5)
        tcs.append(box_tc(design, temps, vref))
        report(f"R2/R1 {drawn * factor:.4f}: box TC {tcs[-1]:.1f} ppm/C")

    # fit a parabola through the least point and its neighbours
    best = int(np.argmin(tcs))
    assert 0 < best < len(factors) - 1, "the best ratio lies at the end of the sweep"
    a, b, _ = np.polyfit(factors[best - 1:best + 2], tcs[best - 1:best + 2], 2)
    simulated = drawn * (-b / (2 * a))
    predicted = design["core"]["ratio_r2_r1_typ"]
    report(f"least box TC at typ at R2/R1 {simulated:.4f} simulated, {predicted:.4f} from the "
           f"tool (and {design['core']['ratio_r2_r1_unrounded']:.4f} chosen for the least "
           f"worst-corner box TC)")
    assert abs(predicted / simulated - 1) < 0.02


@pytest.mark.parametrize("cell", ["ref_pmu", "ref_sensor"])
def test_the_supply_current_at_fast_3v6_125_c_lies_within_10_percent(repo_root, cell, report):
    folder = repo_root / "build" / "tests" / "size_ref"
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    netlist = (repo_root / "build" / "netlist" / f"{cell}.spice").read_text()
    targets = design["targets"]
    assert (targets["supply_vdd_v"], targets["supply_temp_c"]) == (3.6, 125), \
        "the deck below sweeps to 125 C at 3.6 V"
    (_, hot, _, points), _ = curves.legs(design, 5)
    assert hot == 125, "the deck below reads the supply current at the hot end"
    values = run(deck(netlist, design, "fast", 3.6, curves.sweep_control(design, 5),
                      cell=cell), folder, f"supply_fast_{cell}.cir", curves.expected(design, 5))
    simulated = values[f"hot_idd_{points - 1}"]
    predicted = design["budget"]["fast_row_a"]
    report(f"{cell} supply at fast, 3.6 V, 125 C: {simulated * 1e6:.2f} uA simulated, "
           f"{predicted * 1e6:.2f} uA predicted")
    assert abs(simulated / predicted - 1) < 0.10


def test_loop_gain_and_margin_agree_with_an_ngspice_loop_run(repo_root, design, netlist, report):
    folder = repo_root / "build" / "tests" / "size_ref"

    # Break the loop at MN5's gate, the second stage's input, with a large inductor and
    # capacitor. Both first-stage inputs carry loop signal, so a break at one of them
    # leaves the path through the other closed; the whole loop passes MN5's gate.
    assert "XMN5 vbc vo1 vss vss" in netlist, "MN5 is not where the loop test expects it"
    broken = netlist.replace("XMN5 vbc vo1 vss vss", "XMN5 vbc g5 vss vss")
    broken = broken.replace("\n.ends", "\nLbreak vo1 g5 1e9\nCbreak g5 acin 1\n"
                            "Vac acin 0 dc 0 ac 1\n.ends", 1)

    # the bias cell's estimated load, four mirror units on vbp
    units = design["compensation"]["bias_units_on_vbp"]
    width, length = design["devices"]["unit"]
    load = "\n".join(f"XLOAD{index} load vbp vdd vdd sg13_hv_pmos w={width * 1e6:g}u "
                     f"l={length * 1e6:g}u ng=1 m=1" for index in range(units))
    load += "\nRLOAD load 0 100k"
    control = ["ac dec 40 10 100meg",
               "let lg = -v(xdut.vo1) / v(xdut.g5)",
               "let lgdb = db(lg)", "let phase = 180 / pi * cph(lg)",
               f"meas ac measured_gain find lgdb at={design['bench']['psrr_hz']:g}",
               "meas ac measured_unity when lgdb=0",
               "meas ac measured_phase find phase when lgdb=0",
               "echo \"loop_gain_db = $&measured_gain\"", "echo \"unity_hz = $&measured_unity\"",
               "echo \"phase_unity = $&measured_phase\""]
    values = run(deck(broken, design, "typ", 3.3, control, extra=load), folder, "loop_typ.cir",
                 ["loop_gain_db", "unity_hz", "phase_unity"])
    margin = 180 + values["phase_unity"]
    tool = design["loop"]["typ_3v3_27c"]
    report(f"loop at typ, 27 C: {values['loop_gain_db']:.1f} dB at 1 kHz, unity at "
           f"{values['unity_hz'] / 1e3:.0f} kHz, {margin:.1f} degrees simulated; "
           f"{tool['gain_db']:.1f} dB, {tool['unity_hz'] / 1e3:.0f} kHz, "
           f"{tool['phase_margin_deg']:.1f} degrees from the tool")
    assert abs(values["loop_gain_db"] - tool["gain_db"]) <= 3
    assert abs(margin - tool["phase_margin_deg"]) <= 10
