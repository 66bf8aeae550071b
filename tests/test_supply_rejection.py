# The supply's path to vref, and the loop gain that the budgets ask for

import math
import tomllib

import pytest

from obeyspec import amplifier, kit, mosfet

CELLS = ("ref_pmu", "ref_sensor")
AGREEMENT_DB = 6.0


def load(repo_root, cell):
    return tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())


def schematic(repo_root, cell):
    path = repo_root / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make netlists first"
    return path.read_text()


def held_inputs(netlist_text):
    """The amplifier's inputs held at their operating point for AC by a farad each, so that
    the loop is open and the supply's own path to the branches shows alone."""
    return netlist_text.replace("\n.ends", "\nCHOLDA va 0 1\nCHOLDB vb 0 1\n.ends", 1)


def psrr_run(repo_root, run_deck, netlist_text, cell, name, corner, temp, vdd):
    deck = (repo_root / "benches" / cell / "psrr.sp").read_text()
    folder = repo_root / "build" / "tests" / "supply_rejection"
    return run_deck(netlist_text, deck, f"{cell}_{name}", folder, corner=corner, temp=temp,
                    vdd=vdd, expect=["psrr_db"])["psrr_db"]


# ---------------------------------------------------------------- the model by hand

PARTS = dict(gm_pair=20e-6, gds_pair=2e-9, gm_load=25e-6, gds_load=3e-9, cgg_load=4e-12,
             cdg_pair=0.0, cdg_load=0.0,
             cgg_second=0.0, gm_second=15e-6, gm_unit=25e-6, cgg_unit=1e-18, units_on_vbp=1,
             rs=120e3, cc=8e-12, rc=0.0, c_out=0.0, r_a=26e3, r_b=26e3, r1=55e3, r2=450e3,
             c_a=1e-18, c_b=1e-18, c_bridge=1e-18, tail_units=1.0, diode_share=1.0,
             gds_second_in=27e-9, cgd_second=4e-15, gm_cascode=50e-6, gds_cascode=0.2e-6,
             gds_unit=24e-9, cgd_unit=2e-15, filter_gds=30e-9, filter_cgg=64e-15,
             tail_cap=1e-12)


def test_each_path_by_hand():
    frequency = 1e3
    w = 2 * math.pi * frequency
    paths = amplifier.supply_paths(frequency, PARTS)

    # the second stage's drain conductance passes straight to the branch
    assert paths["second stage's drain conductance"] == pytest.approx(27e-9, rel=1e-12)

    # R_unit (1 + gm/gds) of the cascode: (1 + 3) / 24 nS x 251
    cascoded = 1 / ((1 + 25e-6 * 120e3) / 24e-9 * (1 + 50e-6 / 0.2e-6))
    assert abs(paths["cascoded branches"]) == pytest.approx(cascoded, rel=1e-9)

    # Cgd over Cc, times gm5: 4 fF / 8 pF x 15 uS, at the frequency where Cc dominates
    assert abs(paths["second stage's gate-drain overlap"]) == pytest.approx(
        4e-15 / 8e-12 * 15e-6, rel=0.01)

    # the tail's gate lags vdd by w Cg / |g + j w (Cf + Cg)|, with Cg = 32 fF + 2 fF
    held = 32e-15 + 2e-15
    lag = w * held / abs(30e-9 + 1j * w * (1e-12 + held))
    tail = (25e-6 * lag) / (1 + 25e-6 * 120e3)
    # the tail's common mode reaches the output by (gds + gds) / gm and the mirror's pole
    rejection = abs((3e-9 + 2e-9) / 25e-6 + 1j * w * 2 * 4e-12 / 25e-6)
    hand = tail / 2 * rejection / (w * 8e-12) * 15e-6
    assert abs(paths["tail through the pair's common mode"]) == pytest.approx(hand, rel=0.05)


def test_the_loop_divides_the_open_loop_ripple():
    figure, paths, loop = amplifier.psrr(1e3, PARTS, 250e3)
    open_loop = 250e3 * abs(sum(paths.values()))
    assert figure == pytest.approx(-20 * math.log10(open_loop / abs(1 + loop)), abs=1e-9)
    assert abs(loop) > 10


@pytest.mark.parametrize("share, factor", [(1.0, 1.0), (0.5, 2.0)])
def test_a_diode_of_half_the_current_doubles_the_drain_path(share, factor):
    paths = amplifier.supply_paths(1e3, dict(PARTS, diode_share=share))
    assert paths["second stage's drain conductance"] == pytest.approx(27e-9 * factor)


def test_a_filter_that_conducts_well_holds_the_tail_to_vdd():
    weak = amplifier.supply_paths(1e3, PARTS)["tail through the pair's common mode"]
    strong = amplifier.supply_paths(1e3, dict(PARTS, filter_gds=3e-6))[
        "tail through the pair's common mode"]
    assert abs(strong) < abs(weak)


# ---------------------------------------------------------------- against the bench

@pytest.mark.parametrize("cell", CELLS)
def test_the_estimate_agrees_with_the_psrr_bench(repo_root, run_deck, cell, report):
    # at the row's worst condition in the runs on the schematic, slow, 3.0 V, 125 C
    design = load(repo_root, cell)
    estimate = design["psrr"]["estimate_db"]["slow_3v0_125c"]
    bench = psrr_run(repo_root, run_deck, schematic(repo_root, cell), cell, "psrr", "slow", 125,
                     3.0)
    report(f"{cell} at slow, 3.0 V, 125 C: psrr bench {bench:.1f} dB, estimate {estimate:.1f} dB")
    assert abs(bench - estimate) <= AGREEMENT_DB


# ---------------------------------------------------------------- the loop-gain target

@pytest.mark.parametrize("cell", CELLS)
def test_the_target_at_the_psrr_frequency_by_hand(repo_root, run_deck, cell, report):
    # The bench with the amplifier's inputs held gives the open loop's PSRR, where the
    # target's condition lies; |T| must then lift it PSRR_GUARD above the row.
    design = load(repo_root, cell)
    target = design["loop_target"]
    open_loop = psrr_run(repo_root, run_deck, held_inputs(schematic(repo_root, cell)), cell,
                         "psrr_open", target["corner"], target["temp_c"], target["vdd_v"])
    row = 45.0
    hand = 20 * math.log10(10 ** ((row + target["guard_db"] - open_loop) / 20) + 1)
    report(f"{cell} at {target['corner']}, {target['vdd_v']:g} V, {target['temp_c']:g} C: "
           f"open loop {open_loop:.1f} dB simulated and {target['open_loop_db']:.1f} dB in the "
           f"model, target {hand:.1f} dB by hand and {target['db']:.1f} dB from the tool")
    assert abs(hand - target["db"]) <= 3.0


@pytest.mark.parametrize("cell", CELLS)
def test_the_dc_target_by_hand(repo_root, cell, report):
    # R3 gm5 (vgs5 - vgs3) at the corner where it is largest, over a tenth of the spread
    # row's 3 % of vref; the devices are probed here on their own
    design = load(repo_root, cell)
    target = design["loop_target"]
    corner, celsius = target["error_corner"], float(target["error_temp_c"])
    sizes, budget = design["devices"], design["budget"]

    # the branch current is the core's zero-TC current over the rppd resistors
    sheet = {"typ": 260.0, "slow": 286.0, "fast": 234.0}[corner] / 260.0
    resistance = sheet * (1 + 170e-6 * (celsius - 27))
    branch = design["core"]["i_branch_a"] / resistance
    points = mosfet.probe(kit.root(), corner, celsius, [
        mosfet.Bias("second", "nmos", *sizes["second"], 0.7,
                    current=budget["second_copy"] * branch),
        mosfet.Bias("load", "nmos", *sizes["load"], 0.8,
                    current=budget["tail_copy"] * branch / 2)],
        repo_root / "build" / "tests" / "supply_rejection" / cell)
    r3 = design["core"]["r3_ohm"] * resistance
    product = r3 * points["second"].gm / budget["second_copy"] * (
        points["second"].vgs - points["load"].vgs)
    hand = 20 * math.log10(abs(product) / (0.1 * 0.03 * 0.6))
    report(f"{cell} at {corner}, {celsius:g} C: R3 gm5 (vgs5 - vgs3) {product * 1e3:.2f} mV by "
           f"hand and {target['error_times_gain_v'] * 1e3:.2f} mV from the tool, DC target "
           f"{hand:.1f} dB by hand and {target['dc_db']:.1f} dB from the tool")
    assert hand == pytest.approx(target["dc_db"], abs=1.0)


def test_the_derived_targets_are_met_and_no_miss_is_listed(repo_root):
    for cell in CELLS:
        design = load(repo_root, cell)
        least_gain = min(value["gain_db"] for value in design["loop"].values())
        assert least_gain >= design["targets"]["loop_gain_db"]
        assert not any("loop gain" in miss for miss in design["misses"]["list"])


@pytest.mark.parametrize("cell", CELLS)
def test_the_loop_gain_row_follows_the_target(repo_root, cell):
    config = tomllib.loads((repo_root / "signoff" / f"{cell}.toml").read_text())
    row = next(entry for entry in config["spec"] if entry["name"] == "loop_gain")
    assert row["min"] == math.ceil(load(repo_root, cell)["targets"]["loop_gain_db"])


# ---------------------------------------------------------------- the probe's body bias

def test_a_source_below_its_bulk_needs_more_gate_drive(tmp_path, report):
    # the mirror's diode sits its degeneration below its bulk on vdd, so its |Vgs| rises
    biases = [mosfet.Bias("plain", "pmos", 5.37e-6, 10e-6, 1.0, current=2.4e-6),
              mosfet.Bias("lifted", "pmos", 5.37e-6, 10e-6, 1.0, current=2.4e-6, vsb=0.3)]
    points = mosfet.probe(kit.root(), "typ", 27.0, biases, tmp_path)
    report(f"|Vgs| {points['plain'].vgs:.4f} V with the source on the bulk, "
           f"{points['lifted'].vgs:.4f} V with it 0.3 V below")
    assert points["lifted"].vgs > points["plain"].vgs + 0.01


@pytest.mark.parametrize("vsb, refused", [(-0.001, True), (0.0, False), (0.001, False)])
def test_a_bulk_that_would_conduct_is_refused(vsb, refused):
    bias = mosfet.Bias("device", "pmos", 1e-6, 1e-6, 1.0, current=1e-6, vsb=vsb)
    if refused:
        with pytest.raises(mosfet.MosfetError, match="vsb"):
            mosfet.check(bias)
    else:
        assert mosfet.check(bias) is bias
