# The benches on test-only copies of the generated schematic

import re
import tomllib

import pytest

from obeyspec import kit, loop, mosfet, startup, sweep

PAIR = ("XMP1 d1 va tail tail", "XMP2 vo1 vb tail tail")
LIMIT_US = 100


@pytest.fixture(scope="module", params=["ref_pmu", "ref_sensor"])
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def netlist(repo_root, cell):
    path = repo_root / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make netlists first"
    text = path.read_text()
    for line in PAIR:
        assert line in text, f"the pair is not where the checks expect it ({line})"
    return text


@pytest.fixture(scope="module")
def offset_sigma(repo_root, cell):
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    return design["spread"]["offset_sigma_mv"] * 1e-3


@pytest.fixture(scope="module")
def run_bench(repo_root, run_deck):
    """A bench deck as signoff would run it on the schematic, with a test-only netlist. The
    cell is the one that the netlist's subcircuit names."""
    def run(netlist_text, bench, name, temp=-40, vdd=3.0, params="", corner="typ"):
        cell = re.search(r"^\.subckt (ref_[a-z]+) ", netlist_text, re.M).group(1)
        deck = (repo_root / "benches" / cell / f"{bench}.sp").read_text()
        folder = repo_root / "build" / "tests" / "startup_checks"
        return run_deck(netlist_text, deck, f"{cell}_{name}", folder, corner=corner, temp=temp,
                        vdd=vdd, params=params)
    return run


def with_offset(netlist_text, volts):
    """MP2's gate moved behind a source, so that vb reaches the pair shifted by volts."""
    text = netlist_text.replace(PAIR[1], "XMP2 vo1 vb_shifted tail tail")
    return text.replace("\n.ends", f"\nVOFFSET vb_shifted vb DC {volts:.6g}\n.ends", 1)


def swapped(netlist_text):
    text = netlist_text.replace(PAIR[0], "XMP1 d1 vb tail tail")
    return text.replace(PAIR[1], "XMP2 vo1 va tail tail")


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_a_3_sigma_offset_of_either_sign_still_starts_from_the_held_state(
        run_bench, netlist, offset_sigma, sign, report):
    volts = 3 * sign * offset_sigma
    values = run_bench(with_offset(netlist, volts), "startup",
                       f"startup_offset_{'plus' if sign > 0 else 'minus'}",
                       params="ramp=1u hold=1")
    assert "settle_us" in values, f"no settle time with {volts * 1e3:+.3f} mV at the input"
    report(f"offset {volts * 1e3:+.3f} mV at MP2, -40 C, 3.0 V, held: settles in "
           f"{values['settle_us']:.1f} us")
    assert values["settle_us"] <= LIMIT_US


def test_exchanged_inputs_fail_the_start_up_bench(run_bench, netlist, report):
    values = run_bench(swapped(netlist), "startup", "startup_swapped",
                       params="ramp=1u hold=1")
    settle = values.get("settle_us")
    report("inputs exchanged, -40 C, 3.0 V, held: "
           + ("no settle time" if settle is None else f"settles in {settle:.1f} us"))
    assert settle is None or settle > LIMIT_US


def test_exchanged_inputs_keep_the_operating_point(run_bench, netlist, report):
    # the same equilibrium holds with either sense, which is why only the transient can tell
    values = run_bench(swapped(netlist), "op", "op_swapped", temp=27, vdd=3.3)
    plain = run_bench(netlist, "op", "op_plain", temp=27, vdd=3.3)
    report(f"op at typ, 27 C, 3.3 V: vref {values.get('vref')} V with the inputs exchanged, "
           f"{plain['vref']} V as drawn")
    assert "vref" in values
    assert abs(values["vref"] - plain["vref"]) < 0.01 * plain["vref"]


def test_the_op_bench_prints_no_figure_without_q1(run_bench, netlist, report):
    # with Q1's devices gone va has no diode, so the guard must hold every figure back
    cut = "\n".join(line for line in netlist.split("\n") if not line.startswith("XQ1["))
    assert cut.count("\n") < netlist.count("\n"), "the netlist holds no XQ1 devices"
    for temp in (27, -40):
        values = run_bench(cut, "op", f"op_without_q1_{temp}", temp=temp, vdd=3.3)
        report(f"op without Q1 at {temp} C: figures {sorted(values)}")
        assert values == {}


# ---------------------------------------------------------------- the start-up sweep

def command_inputs(repo_root, netlist_text, bench, name, corner, temp, vdd):
    """What signoff gives a command bench, for a test-only copy: the cell, the deck's text,
    and the netlist, header and folder."""
    cell = re.search(r"^\.subckt (ref_[a-z]+) ", netlist_text, re.M).group(1)
    folder = repo_root / "build" / "tests" / "startup_checks" / f"{cell}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    header = [f"* {name}"] + kit.corner_lines(kit.root(), corner)
    (folder / "header.spice").write_text("\n".join(header + [f".temp {temp}",
                                                              f".param vdd={vdd}", ""]))
    body = (repo_root / "benches" / cell / f"{bench}.sp").read_text()
    return cell, body, folder / "cells.spice", folder / "header.spice", folder


def sweep_cell(repo_root, netlist_text, name, temp=27, vdd=3.0, corner="typ"):
    """The equilibria of a test-only copy, found by the startup_sweep bench."""
    inputs = command_inputs(repo_root, netlist_text, "startup_sweep", name, corner, temp, vdd)
    found, supply, _ = sweep.run(*inputs, osdi=kit.osdi_files(kit.root()))
    return found, supply


def without_start_up(netlist_text):
    # the starter pulls the cascode diode down and the kick lifts the second stage's gate
    lines = [line for line in netlist_text.split("\n")
             if not line.startswith(("XMSU ", "XMSV "))]
    assert len(lines) == netlist_text.count("\n") + 1 - 2, "expected one starter and one kick"
    return "\n".join(lines)


def test_the_sweep_finds_one_equilibrium_as_drawn(repo_root, netlist, cell, report):
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    found, supply = sweep_cell(repo_root, netlist, "as_drawn")
    report(f"as drawn, typ, 27 C, 3.0 V: equilibria at vdd - vbc = "
           f"{', '.join(f'{supply - value:.3f}' for value in found)} V")
    # the design's drop is the benches' starting value, an estimate of the operating point
    assert len(found) == 1
    assert supply - found[0] == pytest.approx(design["nodeset"]["vbc_below_vdd_v"], abs=0.2)


def test_without_the_start_up_the_sweep_finds_the_zero_current_state(repo_root, netlist, cell,
                                                                    report):
    # a bistable loop crosses an odd number of times: the zero-current state, the operating
    # point and the unstable state between them
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    found, supply = sweep_cell(repo_root, without_start_up(netlist), "without_start_up")
    drops = [supply - value for value in found]
    report(f"without the starter and the kick: equilibria at vdd - vbc = "
           f"{', '.join(f'{drop:.3f}' for drop in drops)} V")
    assert len(found) >= 2
    assert any(abs(drop - design["nodeset"]["vbc_below_vdd_v"]) < 0.2 for drop in drops)
    assert min(drops) < design["nodeset"]["vbc_below_vdd_v"] - 0.5, \
        "no equilibrium on the zero-current side of the operating point"


def test_a_strong_starter_without_the_kick_makes_no_false_state(repo_root, netlist, cell,
                                                                report):
    # the 1/10 um starter that latched near 0 V in the first sizing's start-up runs, in place of
    # the one drawn and with the kick taken out, at slow, -40 C, where the start-up is slowest
    lines = netlist.split("\n")
    starter = [index for index, line in enumerate(lines) if line.startswith("XMSU ")]
    assert len(starter) == 1, "expected one starter"
    words = lines[starter[0]].split()
    words = ["w=1u" if word.startswith("w=") else "l=10u" if word.startswith("l=") else word
             for word in words]
    lines[starter[0]] = " ".join(words)
    copy = "\n".join(line for line in lines if not line.startswith("XMSV "))
    found, supply = sweep_cell(repo_root, copy, "starter_1_10_without_kick", temp=-40,
                               corner="slow")
    report(f"1/10 um starter, no kick, slow, -40 C, 3.0 V: equilibria at vdd - vbc = "
           f"{', '.join(f'{supply - value:.3f}' for value in found)} V")
    assert len(found) == 1


def with_starter_length(netlist_text, scale):
    """The starter's length divided by scale, so that fully on it carries about scale times
    its drawn current."""
    lines = netlist_text.split("\n")
    index = [number for number, line in enumerate(lines) if line.startswith("XMSU ")]
    assert len(index) == 1, "expected one starter"
    words = lines[index[0]].split()
    length = next(word for word in words if word.startswith("l="))
    value = float(length[2:].rstrip("u")) / scale
    lines[index[0]] = " ".join(f"l={value:.4g}u" if word == length else word for word in words)
    return "\n".join(lines)


def test_a_starter_half_as_strong_again_still_settles(run_bench, netlist, report):
    # A starter that is too strong lifts the core past its operating point before the
    # amplifier can hold it, then lets it fall, in a cycle, so this holds a margin of 1.5 times
    # at slow, -40 C, where the start-up from the held state is slowest when cold.
    values = run_bench(with_starter_length(netlist, 1.5), "startup",
                       "startup_strong_starter", params="ramp=1u hold=1", corner="slow")
    settle = values.get("settle_us")
    report("starter 1.5 times as strong, slow, -40 C, 3.0 V, held: "
           + ("no settle time" if settle is None else f"settles in {settle:.1f} us"))
    assert settle is not None and settle <= LIMIT_US


# ---------------------------------------------------------------- the power cycle

def cycle_bench_with_vbt(repo_root, cell):
    """The startup_cycle deck, printing also the tail's gate vbt just before the supply
    returns."""
    deck = (repo_root / "benches" / cell / "startup_cycle.sp").read_text()
    anchor = "let back = operating[2]\n"
    assert deck.count(anchor) == 1, "the deck no longer reads the return's time"
    return deck.replace(anchor, anchor + "\n".join([
        "let off = (time lt (back - 1.1e-6)) * (vector(length(time)) + 1)",
        "let vbt_off = v(xdut.vbt)[vecmax(off) - 1]",
        'echo "vbt_off = $&vbt_off"', ""]))


def without_clamp(netlist_text):
    # a test-only copy: the filter's clamp taken out
    lines = [line for line in netlist_text.split("\n") if not line.startswith("XMFC ")]
    assert len(lines) == netlist_text.count("\n"), "expected one filter clamp"
    return "\n".join(lines)


def test_the_clamp_keeps_the_tail_filter_within_a_junction_of_vss_while_the_supply_is_off(
        repo_root, run_deck, netlist, cell, report):
    # The MIM from vbt to vdd keeps its charge, so without the clamp vbt goes as far below vss
    # as it stood below vdd, and the tail would come back at full bias with the supply.
    deck = cycle_bench_with_vbt(repo_root, cell)
    folder = repo_root / "build" / "tests" / "startup_checks"
    drawn = run_deck(netlist, deck, f"{cell}_cycle_vbt", folder, temp=27, vdd=3.6,
                     params="ramp=1u toff=50u", expect=["vbt_off", "settle_us"])
    cut = run_deck(without_clamp(netlist), deck, f"{cell}_cycle_vbt_without_clamp", folder,
                   temp=27, vdd=3.6, params="ramp=1u toff=50u", expect=["vbt_off"])
    report(f"typ, 27 C, 3.6 V, 50 us off: vbt {drawn['vbt_off']:.3f} V as drawn, "
           f"{cut['vbt_off']:.3f} V without the clamp, before the supply returns")
    assert -0.8 < drawn["vbt_off"] < 0
    assert cut["vbt_off"] < -1.2


def test_a_starter_half_as_strong_again_starts_again_after_a_power_cycle(run_bench, netlist,
                                                                          report):
    # at typ, -40 C, 3.6 V, where the starter is strongest against the branch current
    values = run_bench(with_starter_length(netlist, 1.5), "startup_cycle",
                       "startup_cycle_strong_starter", vdd=3.6, params="ramp=1u toff=50u")
    settle = values.get("settle_us")
    report("starter 1.5 times as strong, typ, -40 C, 3.6 V, after 50 us off: "
           + ("no settle time" if settle is None else f"settles in {settle:.1f} us"))
    assert settle is not None and settle <= LIMIT_US


def test_the_cycle_bench_finds_pmus_relaxation_cycle_with_a_strong_starter(repo_root, run_bench,
                                                                          report):
    # A deliberate test fault in a copy of pmu: the clamp taken out and the starter 2.7 times
    # as strong, so that it carries 1.2 times the branch current where it is weakest. After a
    # power cycle at -40 C the core then falls into a relaxation cycle, and the bench gives no
    # figure. The sensor's copy with the same fault starts again there.
    netlist = (repo_root / "build" / "netlist" / "ref_pmu.spice").read_text()
    copy = with_starter_length(without_clamp(netlist), 2.7)
    values = run_bench(copy, "startup_cycle", "startup_cycle_fault", vdd=3.0,
                       params="ramp=1u toff=50u")
    report("pmu without the clamp and with the starter 2.7 times as strong, typ, -40 C, "
           "3.0 V, after 50 us off: " + ("no settle time" if "settle_us" not in values
                                         else f"settles in {values['settle_us']:.1f} us"))
    assert "settle_us" not in values


def loop_figures(repo_root, netlist_text, name, corner="slow", temp=-40, vdd=3.0):
    """The loop bench's figures on a test-only copy, run as signoff runs its command."""
    inputs = command_inputs(repo_root, netlist_text, "loop", name, corner, temp, vdd)
    lines = loop.measure(*inputs, osdi=kit.osdi_files(kit.root()))
    return {key.strip(): float(value) for key, _, value in
            (line.partition("=") for line in lines if not line.startswith("loop:"))}


def test_the_loop_bench_reads_the_same_with_a_starter_a_little_longer(repo_root, netlist,
                                                                      report):
    # The starter is off at the operating point, so 0.3 % of its length must not show. With
    # the default gmin of 1 pS the sensor read 44.2 dB and 45.8 degrees as drawn here.
    drawn = loop_figures(repo_root, netlist, "loop_drawn")
    longer = loop_figures(repo_root, with_starter_length(netlist, 1 / 1.003), "loop_longer")
    report(f"loop at slow, -40 C, 3.0 V: {drawn['loop_gain_db']:.2f} dB, "
           f"{drawn['phase_margin_deg']:.1f} degrees as drawn, "
           f"{longer['loop_gain_db']:.2f} dB, {longer['phase_margin_deg']:.1f} degrees with the "
           f"starter 0.3 % longer")
    assert drawn["loop_gain_db"] == pytest.approx(longer["loop_gain_db"], abs=0.5)
    assert drawn["phase_margin_deg"] == pytest.approx(longer["phase_margin_deg"], abs=2)


def test_the_starter_leaks_less_than_a_thousandth_of_vref_at_125_c(run_bench, netlist, report):
    cut = "\n".join(line for line in netlist.split("\n") if not line.startswith("XMSU "))
    plain = run_bench(netlist, "op", "op_hot", temp=125, vdd=3.6)
    without = run_bench(cut, "op", "op_hot_without_starter", temp=125, vdd=3.6)
    change = abs(plain["vref"] / without["vref"] - 1)
    report(f"vref at typ, 125 C, 3.6 V: {plain['vref']:.6f} V with the starter, "
           f"{without['vref']:.6f} V without, {change * 100:.4f} %")
    assert change < 1e-3


@pytest.mark.parametrize("cell_name", ["ref_pmu", "ref_sensor"])
def test_the_starter_on_current_by_the_square_law(repo_root, cell_name, report):
    # The triode law I = beta ((Vgs - Vt) Vds - Vds^2 / 2) with beta and Vt from the channel's
    # conductance at 50 mV with 3.0 and 2.0 V on the gate, against ngspice at 0.6 V, typ, 27 C
    design = tomllib.loads((repo_root / "design" / f"{cell_name}.toml").read_text())
    width, length = design["devices"]["starter"]
    biases = [mosfet.Bias("on", "nmos", width, length, 0.6, vgs=3.0),
              mosfet.Bias("high", "nmos", width, length, 0.05, vgs=3.0),
              mosfet.Bias("low", "nmos", width, length, 0.05, vgs=2.0)]
    points = mosfet.probe(kit.root(), "typ", 27.0, biases,
                          repo_root / "build" / "tests" / "startup_checks" / f"{cell_name}_starter")
    high = points["high"].ids / 0.05
    low = points["low"].ids / 0.05
    beta = high - low
    threshold = 3.0 - 0.025 - high / beta
    hand = beta * ((3.0 - threshold) * 0.6 - 0.6 ** 2 / 2)
    report(f"{cell_name} starter {width * 1e6:g}/{length * 1e6:g} um on at 3.0 V: "
           f"{points['on'].ids * 1e6:.3f} uA in ngspice, {hand * 1e6:.3f} uA by hand "
           f"(beta {beta * 1e6:.3f} uA/V2, Vt {threshold:.3f} V)")
    assert hand == pytest.approx(points["on"].ids, rel=0.2)


@pytest.mark.parametrize("cell_name", ["ref_pmu", "ref_sensor"])
def test_the_dead_zone_drive_by_a_plain_operating_point(repo_root, cell_name, run_deck, report):
    # the starter fully on and the second stage with its gate KICK_DRIVE below the supply, both
    # with STARTER_VDS across, where the design file finds the drive least against the branch
    # current; a plain .op sets every voltage, where the tool's probe searches
    design = tomllib.loads((repo_root / "design" / f"{cell_name}.toml").read_text())
    found = design["dead_zone"]
    vdd = found["vdd_v"]
    (starter_w, starter_l), (second_w, second_l) = (design["devices"]["starter"],
                                                    design["devices"]["second"])
    deck = "\n".join(["* the dead-zone drive at one operating point, a second simulation",
                      f"Vd d 0 {startup.STARTER_VDS}", f"Vstarter gs 0 {vdd}",
                      f"Vsecond gk 0 {vdd - startup.KICK_DRIVE}",
                      f"XMSU d gs 0 0 sg13_hv_nmos w={starter_w} l={starter_l} ng=1 m=1",
                      f"XMN5 d gk 0 0 sg13_hv_nmos w={second_w} l={second_l} ng=1 m=1",
                      ".control", "set num_threads=1", "op", 'echo "drive = $&i(Vd)"', ".endc",
                      ".end", ""])
    values = run_deck("", deck, f"{cell_name}_dead_zone",
                      repo_root / "build" / "tests" / "startup_checks",
                      corner=found["corner"], temp=found["temp_c"], vdd=vdd, expect=["drive"])
    report(f"{cell_name} at {found['corner']}, {found['temp_c']:g} C, {vdd:g} V: drive "
           f"{found['drive_a'] * 1e6:.2f} uA in the design file, {-values['drive'] * 1e6:.2f} "
           f"uA by .op, against a branch current of {found['branch_a'] * 1e6:.2f} uA")
    assert found["drive_a"] == pytest.approx(-values["drive"], rel=0.01)
    assert found["drive_a"] > found["branch_a"]
