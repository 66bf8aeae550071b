# Predictions of obeyspec size ref against ngspice on the generated schematic

import re
import tomllib

import numpy as np
import pytest

from obeyspec import benches, kit, ngspice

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


def deck(netlist_text, design, corner, vdd, control, extra="", cell="ref_pmu"):
    """A deck of the cell alone from a copy of the netlist, with the design's nodeset."""
    root = kit.root()
    nodes = benches.nodeset(design["nodeset"])
    starts = " ".join(f"{name}={value}" for name, _, value in nodes)
    sets = " ".join(f"v({node})={{{name}}}" for name, node, _ in nodes)
    lines = [f"* {cell} at {corner}, {vdd} V"] + kit.corner_lines(root, corner)
    lines += [netlist_text, f".param vdd={vdd}", "Vdd vdd 0 {vdd}",
              f"Xdut vdd 0 vref vbp vbpp {cell}", extra,
              ".option rshunt=1e13", f".param {starts}", f".nodeset {sets}",
              ".control", "set num_threads=1", "option temp=27", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder, name, expect):
    return ngspice.run(text, folder, name=name, expect=expect, osdi=kit.osdi_files(kit.root()))


def sweep_control(step=1):
    """Temperature sweeps out of 27 C in both directions, each point starting from the last,
    since a cold or hot operating point found from nothing can land in a stuck state."""
    lines = []
    for label, stop, sign in (("hot", 125, 1), ("cold", -40, -1)):
        count = int(abs(stop - 27) / step) + 1
        lines += [f"dc temp 27 {stop} {sign * step}"]
        lines += [f"let {label} = v(vref)", f"let {label}_idd = -i(vdd)"]
        for index in range(count):
            lines += [f"let value = {label}[{index}]", f"echo \"{label}_{index} = $&value\"",
                      f"let value = {label}_idd[{index}]",
                      f"echo \"{label}_idd_{index} = $&value\""]
    return lines


def curve(values, step=1):
    """vref(T) from -40 to 125 C out of the two sweeps, and the supply current."""
    temps, vref, idd = [], [], []
    for label, stop, sign in (("cold", -40, -1), ("hot", 125, 1)):
        count = int(abs(stop - 27) / step) + 1
        indices = range(count - 1, -1, -1) if label == "cold" else range(1, count)
        for index in indices:
            temps.append(27 + sign * step * index)
            vref.append(values[f"{label}_{index}"])
            idd.append(values[f"{label}_idd_{index}"])
    return np.array(temps, dtype=float), np.array(vref), np.array(idd)


def box_tc(temps, vref):
    reference = float(np.interp(27.0, temps, vref))
    return (vref.max() - vref.min()) / (reference * (temps.max() - temps.min())) * 1e6


@pytest.fixture(scope="module")
def typical_curve(repo_root, design, netlist):
    folder = repo_root / "build" / "tests" / "size_ref"
    count = int((125 - 27) / 1) + 1
    expect = [f"hot_{count - 1}", "cold_67"]
    values = run(deck(netlist, design, "typ", 3.3, ["op"] + sweep_control()), folder,
                 "tc_typ.cir", expect)
    return curve(values)


def test_vref_at_27_c_lies_within_1_percent_of_the_prediction(design, typical_curve, report):
    temps, vref, _ = typical_curve
    simulated = float(np.interp(27.0, temps, vref))
    predicted = design["core"]["vref_v"]
    report(f"vref at typ, 3.3 V, 27 C: {simulated:.5f} V simulated, {predicted:.5f} V predicted")
    assert 0.55 < simulated < 0.65
    assert abs(simulated / predicted - 1) < 0.01


T0_MISS = ("listed miss: the simulated vref rises again at the hot end in the core alone, "
           "which the 1 uA device fit does not predict, so the highest vref lies at 125 C (the "
           "first sizing had its top near 35 C, as predicted, and rose by 1.3 mV above 95 C)")


@pytest.mark.xfail(reason=T0_MISS, strict=False)
def test_the_zero_tc_temperature_lies_within_15_c_of_the_prediction(design, typical_curve,
                                                                  report):
    temps, vref, _ = typical_curve
    simulated = float(temps[int(np.argmax(vref))])
    predicted = design["core"]["t0_c"]
    report(f"T0 {simulated:.0f} C simulated, {predicted:.1f} C predicted; box TC "
           f"{box_tc(temps, vref):.1f} ppm/C simulated, {design['core']['tc_ppm']:.1f} predicted")
    assert abs(simulated - predicted) <= 15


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
                          ["op"] + sweep_control(step=5)), folder, f"r2_{factor:.2f}.cir",
                     ["hot_19", "cold_13"])
        temps, vref, _ = curve(values, step=5)
        tcs.append(box_tc(temps, vref))
        report(f"R2/R1 {drawn * factor:.4f}: box TC {tcs[-1]:.1f} ppm/C")

    # fit a parabola through the least point and its neighbours
    best = int(np.argmin(tcs))
    assert 0 < best < len(factors) - 1, "the best ratio lies at the end of the sweep"
    a, b, _ = np.polyfit(factors[best - 1:best + 2], tcs[best - 1:best + 2], 2)
    simulated = drawn * (-b / (2 * a))
    predicted = design["core"]["ratio_r2_r1_unrounded"]
    report(f"least box TC at R2/R1 {simulated:.4f} simulated, {predicted:.4f} from the tool")
    assert abs(predicted / simulated - 1) < 0.02


@pytest.mark.parametrize("cell", ["ref_pmu", "ref_sensor"])
def test_the_supply_current_at_fast_3v6_125_c_lies_within_10_percent(repo_root, cell, report):
    folder = repo_root / "build" / "tests" / "size_ref"
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    netlist = (repo_root / "build" / "netlist" / f"{cell}.spice").read_text()
    targets = design["targets"]
    assert (targets["supply_vdd_v"], targets["supply_temp_c"]) == (3.6, 125), \
        "the deck below sweeps to 125 C at 3.6 V"
    values = run(deck(netlist, design, "fast", 3.6, ["op"] + sweep_control(step=5), cell=cell),
                 folder, f"supply_fast_{cell}.cir", ["hot_idd_19"])
    simulated = values["hot_idd_19"]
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
