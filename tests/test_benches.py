# Bench decks of the reference, run on ideal cells with known answers

import math
import re

import pytest

from obeyspec import benches, loop, ngspice

DUT = "Xdut vdd 0 vref vbp vbpp ref_pmu"
LOOP_DUT = "Xdut vdd 0 vref vbp vbpp loop_out loop_in ref_pmu_loop"
PORTS = "vdd vss vref vbp vbpp"
VDD = 3.0
VREF = 0.6
WINDOW = 300e-6
POWERED = 100e-6
FALL = 1e-6
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
# the bounds of pmu's decks, with the guard's least vdd - vbpp of the ideal cells
LIMITS = benches.Bounds(vref=VREF, headroom=0.5, vdd_min=3.0, vdd_max=3.6, temp_min=-40.0,
                        temp_nominal=27.0, temp_max=125.0, psrr_hz=1e3, noise_band=(0.1, 10.0),
                        band_pct=1.0, window=WINDOW, powered=POWERED, fall=FALL)


def cell(*lines, name="ref_pmu", ports=PORTS):
    """An ideal stand-in for the cell, as signoff would supply it."""
    return "\n".join([f".subckt {name} {ports}", *lines, f".ends {name}"])


def simulate(folder, bench, subcircuit, nodeset="v(vref)=0.6", dut=DUT, parameters=(),
             expect=()):
    """Render one bench, wrap it as signoff does and return its printed figures and log."""
    nodes = [(f"start_{node}", node, value)
             for node, value in re.findall(r"v\(([\w.]+)\)=(\S+)", nodeset)]
    text = benches.deck(bench, "ref_pmu", "tests/test_benches.py", dut, nodes, LIMITS)
    title, _, body = text.partition("\n")
    deck = "\n".join([title, ".temp 27", f".param vdd={VDD}", *parameters, subcircuit, body])
    values = ngspice.run(deck, folder, name=f"{bench}.cir", expect=expect)
    return values, (folder / f"{bench}.log").read_text()


# ---------------------------------------------------------------- settle_us

def ramp_lag(tau, ramp, amplitude=VREF):
    """How far an RC output lags its input when a linear ramp of the input ends."""
    return amplitude * tau / ramp * (1 - math.exp(-ramp / tau))


def settle_by_hand(tau, ramp, amplitude=VREF):
    """Time after the ramp's end at which the RC output enters the 1 % band for good."""
    lag = ramp_lag(tau, ramp, amplitude)
    band = 0.01 * amplitude
    return 0.0 if lag <= band else tau * math.log(lag / band)


def tau_for_tail(ramp, short=0.018):
    """The time constant that leaves the output short of its final value at the run's end."""
    low, high = 1e-6, 1e-2
    for _ in range(200):
        middle = math.sqrt(low * high)
        left = ramp_lag(middle, ramp, 1.0) * math.exp(-WINDOW / middle)
        low, high = (middle, high) if left < short else (low, middle)
    return math.sqrt(low * high)


def rc_cell(tau):
    """vref follows 0.2 vdd through an RC low-pass, with vbpp and vbp resting at 0 V."""
    resistance = 10e3
    return cell("Esrc src vss vdd vss 0.2", f"Rsrc src vref {resistance:g}",
                f"Cout vref vss {tau / resistance:.6e}", "Rbpp vbpp vss 10k",
                "Rbp vbp vss 100k")


def startup(folder, tau, ramp, hold=0):
    parameters = [f".param ramp={ramp:g} hold={hold}"]
    return simulate(folder, "startup", rc_cell(tau), parameters=parameters)


@pytest.mark.parametrize("tau, ramp, hold", [
    pytest.param(20e-6, 1e-6, 0, id="tau-20us-ramp-1us"),
    pytest.param(20e-6, 1e-6, 1, id="tau-20us-ramp-1us-hold"),
    pytest.param(20e-6, 1e-3, 0, id="tau-20us-ramp-1ms"),
])
def test_settle_us_follows_the_rc(tau, ramp, hold, tmp_path, report):
    values, _ = startup(tmp_path, tau, ramp, hold)
    hand = settle_by_hand(tau, ramp) * 1e6
    report(f"tau {tau * 1e6:g} us, ramp {ramp * 1e6:g} us, hold {hold}: "
           f"settle_us = {values.get('settle_us')} (hand {hand:.4f})")
    assert "settle_us" in values
    assert values["settle_us"] == pytest.approx(hand, abs=min(0.01 * hand, 0.2))


def test_settle_us_is_zero_inside_the_ramp(tmp_path, report):
    # Use 5 ns, because at 10 ns the lag at the ramp's end (tau times the slope) equals the
    # band itself and the answer would hang on rounding.
    tau, ramp = 5e-9, 1e-6
    values, _ = startup(tmp_path, tau, ramp)
    report(f"tau {tau * 1e9:g} ns, lag at the ramp's end {ramp_lag(tau, ramp) * 1e3:.2f} mV: "
           f"settle_us = {values.get('settle_us')} (hand 0)")
    assert values.get("settle_us") == 0


def test_settle_us_is_absent_with_a_slow_tail(tmp_path, report):
    ramp = 1e-6
    tau = tau_for_tail(ramp)
    values, log = startup(tmp_path, tau, ramp)
    end = float(re.search(r"at the end vref (\S+) V", log).group(1))
    report(f"tau {tau * 1e6:.3f} us: vref at the end {end:.5f} V (hand {VREF * 0.982:.5f}), "
           f"settle_us = {values.get('settle_us')} (hand none)")
    assert end == pytest.approx(VREF * 0.982, abs=1e-4)
    assert "settle_us" not in values


# ---------------------------------------------------------------- settle_us after a power cycle

def rc_through(segments, tau, level=0.0):
    """The output of an RC low-pass at the end of each piece of a piecewise-linear input,
    given as (duration, input at its start, input at its end), from level."""
    ends = []
    for duration, start, end in segments:
        slope = (end - start) / duration
        # the response to a + b t is a + b (t - tau) plus the decay of what differs
        level = end - slope * tau + (level - start + slope * tau) * math.exp(-duration / tau)
        ends.append(level)
    return ends


def cycle_by_hand(tau, toff, ramp=1e-6, amplitude=VREF):
    """vref of the RC cell when the supply falls, and the settle time after its return."""
    held, fallen, off, back = rc_through([(ramp, 0.0, amplitude), (POWERED, amplitude, amplitude),
                                          (FALL, amplitude, 0.0), (toff, 0.0, 0.0),
                                          (ramp, 0.0, amplitude)], tau)[1:]
    band = 0.01 * amplitude
    gap = amplitude - back
    return held, 0.0 if gap <= band else tau * math.log(gap / band)


def startup_cycle(folder, tau, toff=50e-6, ramp=1e-6):
    parameters = [f".param ramp={ramp:g} toff={toff:g}"]
    return simulate(folder, "startup_cycle", rc_cell(tau), parameters=parameters)


@pytest.mark.parametrize("tau, toff", [
    pytest.param(10e-6, 50e-6, id="tau-10us-off-50us"),
    pytest.param(10e-6, 5e-6, id="tau-10us-off-5us"),
    pytest.param(20e-6, 20e-6, id="tau-20us-off-20us"),
])
def test_settle_us_after_a_power_cycle_follows_the_rc(tau, toff, tmp_path, report):
    values, log = startup_cycle(tmp_path, tau, toff)
    held, hand = cycle_by_hand(tau, toff)
    report(f"tau {tau * 1e6:g} us, off {toff * 1e6:g} us: vref {held:.5f} V by hand when the "
           f"supply falls, settle_us = {values.get('settle_us')} (hand {hand * 1e6:.4f})")
    assert "settle_us" in values
    assert values["settle_us"] == pytest.approx(hand * 1e6, abs=min(0.01 * hand * 1e6, 0.2))


def test_settle_us_after_a_power_cycle_is_zero_inside_the_ramp(tmp_path, report):
    values, _ = startup_cycle(tmp_path, 5e-9)
    report(f"tau 5 ns: settle_us = {values.get('settle_us')} (hand 0)")
    assert values.get("settle_us") == 0


def test_no_settle_us_where_the_first_start_has_not_settled_when_the_supply_falls(tmp_path,
                                                                                  report):
    # 100 us at the supply leave vref within the 6 mV band with 21 us and outside it with
    # 23 us, either side of the edge at 21.7 us
    for tau, settled in ((21e-6, True), (23e-6, False)):
        values, log = startup_cycle(tmp_path / f"tau{tau * 1e6:g}", tau)
        held, _ = cycle_by_hand(tau, 50e-6)
        report(f"tau {tau * 1e6:g} us: vref {held:.5f} V by hand when the supply falls, "
               f"figures {sorted(values)}")
        assert (abs(held - VREF) <= 0.01 * VREF) is settled
        printed = float(re.search(r"startup_cycle: vref (\S+) V when the supply falls",
                                  log).group(1))
        assert printed == pytest.approx(held, abs=1e-4)
        assert ("settle_us" in values) is settled


def test_no_settle_us_where_vref_ends_outside_the_band(tmp_path, report):
    # vref settles after the return, then steps 2 % up, 200 us after it, to the run's end
    subcircuit = cell("Bsrc src vss V = 0.2 * v(vdd) * (1 + 0.02 * u(time - 352u))",
                      "Rsrc src vref 10k", "Cout vref vss 1n", "Rbpp vbpp vss 10k",
                      "Rbp vbp vss 100k")
    values, log = simulate(tmp_path, "startup_cycle", subcircuit,
                           parameters=[".param ramp=1u toff=50u"])
    end = float(re.search(r"at the end vref (\S+) V", log).group(1))
    report(f"vref at the end {end:.5f} V (hand {VREF * 1.02:.5f}), figures {sorted(values)}")
    assert end == pytest.approx(VREF * 1.02, abs=1e-4)
    assert "settle_us" not in values


# ---------------------------------------------------------------- tc_ppm

def tc_by_hand(tc1, tc2):
    levels = [VREF * (1 + tc1 * (celsius - 27) + tc2 * (celsius - 27) ** 2)
              for celsius in range(-40, 126)]
    return (max(levels) - min(levels)) / (VREF * 165) * 1e6


@pytest.mark.parametrize("tc1, tc2", [
    pytest.param(-4e-4, 5e-6, id="minimum-at-67C"),
    pytest.param(4e-4, -5e-6, id="maximum-at-67C"),
    pytest.param(1e-4, 0.0, id="rising"),
    pytest.param(-1e-4, 0.0, id="falling"),
])
def test_tc_ppm_is_the_box_of_the_resistor(tc1, tc2, tmp_path, report):
    subcircuit = cell("Ibias vss vref DC 1m", f"Rout vref vss 600 tc1={tc1:g} tc2={tc2:g}",
                      "Rbpp vbpp vss 10k", "Rbp vbp vss 100k")
    values, _ = simulate(tmp_path, "tc", subcircuit, expect=["tc_ppm"])
    hand = tc_by_hand(tc1, tc2)
    report(f"tc1 {tc1:g}, tc2 {tc2:g}: tc_ppm = {values['tc_ppm']:.4f} (hand {hand:.4f})")
    assert values["tc_ppm"] == pytest.approx(hand, rel=1e-3)


# ---------------------------------------------------------------- psrr_db

@pytest.mark.parametrize("lines, gain", [
    pytest.param(["Rtop vdd vref 24k", "Rbottom vref vss 6k"], 0.2, id="divider-of-5"),
    pytest.param(["Rtop vdd tap 1Meg", "Rbottom tap vss 1k", "Vlift vref tap DC 0.6"],
                 1e3 / 1001e3, id="tap-of-1001"),
])
def test_psrr_db_is_the_attenuation(lines, gain, tmp_path, report):
    subcircuit = cell(*lines, "Rbpp vbpp vss 10k", "Rbp vbp vss 100k")
    values, _ = simulate(tmp_path, "psrr", subcircuit, expect=["psrr_db"])
    hand = -20 * math.log10(gain)
    report(f"gain {gain:.6g}: psrr_db = {values['psrr_db']:.4f} (hand {hand:.4f})")
    assert values["psrr_db"] > 0
    assert values["psrr_db"] == pytest.approx(hand, abs=0.01)


# ---------------------------------------------------------------- line_mv_per_v

def test_line_mv_per_v_is_the_tap(tmp_path, report):
    subcircuit = cell("Rtop vdd tap 1Meg", "Rbottom tap vss 1k", "Vlift vref tap DC 0.6",
                      "Rbpp vbpp vss 10k", "Rbp vbp vss 100k")
    values, _ = simulate(tmp_path, "line", subcircuit, expect=["line_mv_per_v"])
    hand = 1e3 / 1001e3 * 1000
    report(f"tap of 1/1001: line_mv_per_v = {values['line_mv_per_v']:.5f} (hand {hand:.5f})")
    assert values["line_mv_per_v"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("supply", [3.0, 3.3, 3.6])
@pytest.mark.parametrize("slope", [-0.1, 0.05])
def test_line_mv_per_v_from_either_end_and_the_middle(supply, slope, tmp_path, report):
    # vref = 0.6 + slope (vdd - 3.3), so both sweeps run from 3.3 V and one from either end
    subcircuit = cell(f"Evref vref offset vdd vss {slope}",
                      f"Voffset offset vss DC {0.6 - slope * 3.3}",
                      "Rbpp vbpp vss 10k", "Rbp vbp vss 100k")
    values, _ = simulate(tmp_path, "line", subcircuit, expect=["line_mv_per_v"],
                         parameters=(f".param vdd={supply}",))
    report(f"slope {slope * 1000:g} mV/V from {supply} V: line_mv_per_v = "
           f"{values['line_mv_per_v']:.4f}")
    assert values["line_mv_per_v"] == pytest.approx(slope * 1000, rel=1e-4)


# ---------------------------------------------------------------- vn_uvrms

def test_vn_uvrms_is_the_resistor_noise(tmp_path, report):
    # Feed the resistor from an ideal VCVS of vdd so the noise analysis has a gain to refer to.
    resistance = 1e6
    subcircuit = cell("Esrc src vss vdd vss 0.2", f"Rnoise src vref {resistance:g}",
                      "Rbpp vbpp vss 10k", "Rbp vbp vss 100k")
    values, _ = simulate(tmp_path, "noise", subcircuit, expect=["vn_uvrms"])
    hand = math.sqrt(4 * BOLTZMANN * KELVIN * resistance * 9.9) * 1e6
    report(f"R 1 Mohm: vn_uvrms = {values['vn_uvrms']:.5f} (hand {hand:.5f})")
    assert values["vn_uvrms"] == pytest.approx(hand, rel=0.01)


# ---------------------------------------------------------------- loop gain

def loop_magnitude(frequency, gain, pole1, pole2):
    return gain / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))


def unity_by_hand(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop_magnitude(middle, gain, pole1, pole2) > 1 else \
            (low, middle)
    return math.sqrt(low * high)


def two_pole_cell(gain, pole1, pole2, vref=VREF):
    """vo1 = 0.75 - gain (loop_in - 0.75) through two real poles, vref fixed, vbpp at 0 V."""
    resistance = 1e3
    return cell(
        "Vmid mid vss DC 0.75",
        "Gfirst vss first loop_in mid 1m",
        f"Rfirst first vss {resistance:g}",
        f"Cfirst first vss {1 / (2 * math.pi * pole1 * resistance):.6e}",
        "Ebuffer buffered vss first vss 1",
        f"Rsecond buffered second {resistance:g}",
        f"Csecond second vss {1 / (2 * math.pi * pole2 * resistance):.6e}",
        f"Eout vo1 mid second vss {-gain:g}",
        f"Vref vref vss DC {vref:g}", "Rbpp vbpp vss 10k", "Rbp vbp vss 100k",
        name="ref_pmu_loop", ports=f"{PORTS} vo1 loop_in")


@pytest.mark.parametrize("pole2", [pytest.param(100e3, id="p2-100kHz"),
                                   pytest.param(1e6, id="p2-1MHz")])
def test_loop_figures_of_two_poles(pole2, tmp_path, report):
    gain, pole1 = 1000.0, 100.0
    values, _ = simulate(tmp_path, "loop", two_pole_cell(gain, pole1, pole2),
                         nodeset="v(vref)=0.6 v(loop_out)=0.75", dut=LOOP_DUT,
                         expect=list(loop.FIGURES))
    gain_db = 20 * math.log10(loop_magnitude(1e3, gain, pole1, pole2))
    unity = unity_by_hand(gain, pole1, pole2)
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    report(f"p2 {pole2:g} Hz: loop_gain_db = {values['loop_gain_db']:.4f} "
           f"(hand {gain_db:.4f}), unity_hz = {values['unity_hz']:.6g} (hand {unity:.6g}), "
           f"phase_margin_deg = {values['phase_margin_deg']:.3f} (hand {margin:.3f})")
    assert values["loop_gain_db"] == pytest.approx(gain_db, abs=0.1)
    assert values["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=1)


# ---------------------------------------------------------------- broken()

NETLIST = """** a small netlist
.subckt ref_pmu vdd vss vref vbp vbpp
XMP5 vref vbp vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=1
XMN5 vbc vo1 vss vss sg13_hv_nmos w=10u l=10u ng=1 m=1
XMSU vbc ng vss vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1
R1 vo1 vss 1k
.ends
.subckt other a b
R1 a b 1k
.ends
"""


def test_broken_cuts_the_second_stage(report):
    text, gate = loop.broken(NETLIST, "ref_pmu")
    lines = text.splitlines()
    report(f"ports {lines[0]!r}, cut {lines[2]!r}")
    assert gate == "vo1"
    assert lines[0] == ".subckt ref_pmu_loop vdd vss vref vbp vbpp vo1 loop_in"
    assert lines[2] == "XMN5 vbc loop_in vss vss sg13_hv_nmos w=10u l=10u ng=1 m=1"
    assert lines[3] == "XMSU vbc ng vss vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1"
    assert lines[1] == NETLIST.splitlines()[2]
    assert lines[-1] == ".ends"
    assert "other" not in text


@pytest.mark.parametrize("netlist", [
    pytest.param(NETLIST.replace("XMN5 vbc vo1", "XMN5 vbc vo2"), id="no-second-stage"),
    pytest.param(NETLIST.replace("R1 vo1 vss 1k",
                                 "XMN6 vbc vo1 vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1"),
                 id="two-second-stages"),
    pytest.param(NETLIST.replace(".subckt ref_pmu ", ".subckt ref_other "), id="no-cell"),
])
def test_broken_refuses(netlist, report):
    with pytest.raises(loop.LoopError) as error:
        loop.broken(netlist, "ref_pmu")
    report(f"LoopError: {error.value}")


def test_broken_cuts_the_gates_piece_in_an_extracted_cell(report):
    # the pins on pieces of their nets, as signoff's rc extraction names them
    netlist = NETLIST.replace("XMN5 vbc vo1 vss vss",
                              "X131 vbc__label12xt0 vo1__label0xt8 vss__label21xt83 vss")
    netlist = netlist.replace("R1 vo1 vss 1k", "R1 vo1 vss 1k\nRw0 vo1 vo1__label0xt8 40")
    text, gate = loop.broken(netlist, "ref_pmu")
    lines = text.splitlines()
    report(f"ports {lines[0]!r}, cut {lines[2]!r}")
    assert gate == "vo1__label0xt8"
    assert lines[0] == ".subckt ref_pmu_loop vdd vss vref vbp vbpp vo1__label0xt8 loop_in"
    assert lines[2].startswith("X131 vbc__label12xt0 loop_in vss__label21xt83 vss ")


def test_broken_on_the_real_netlist(repo_root, report):
    path = repo_root / "build" / "netlist" / "ref_pmu.spice"
    assert path.is_file(), f"{path} is absent; run the netlist step first"
    netlist = path.read_text()
    text, gate = loop.broken(netlist, "ref_pmu")
    cut = text.splitlines()
    original = netlist.splitlines()
    start = next(index for index, line in enumerate(original)
                 if re.match(r"\.subckt\s+ref_pmu\s", line, re.I))
    original = original[start:start + len(cut)]
    changed = [index for index in range(1, len(cut)) if cut[index] != original[index]]
    report(f"gate {gate}, changed {[cut[index] for index in changed]}")
    assert cut[0] == f"{original[0].replace('ref_pmu', 'ref_pmu_loop', 1)} {gate} loop_in"
    assert len(changed) == 1
    assert cut[changed[0]].split()[:4] == ["XMN5", "vbc", "loop_in", "vss"]
    assert re.match(r"\.ends\b", cut[-1])


# ---------------------------------------------------------------- the guard

@pytest.mark.parametrize("lines", [
    pytest.param(["Rtop vdd vref 27k", "Rbottom vref vss 3k", "Rbpp vbpp vss 10k"],
                 id="stuck-vref-0.3"),
    pytest.param(["Rtop vdd vref 24k", "Rbottom vref vss 6k", "Vdrop vdd vbpp DC 0.2",
                  "Rbpp vbpp vss 10k"], id="headroom-0.2"),
])
def test_op_guard_prints_nothing(lines, tmp_path, report):
    values, log = simulate(tmp_path, "op", cell(*lines, "Rbp vbp vss 100k"))
    guard = re.search(r"op: vref \S+ V, vdd - vbpp \S+ V", log).group(0)
    report(f"{guard}: figures {sorted(values)}")
    assert "no figure is printed" in log
    assert "vref" not in values
    assert "idd_ua" not in values


def test_op_prints_vref_and_supply_current(tmp_path, report):
    # draw 100 uA in the divider and 10 uA in the bias chain
    subcircuit = cell("Rtop vdd vref 24k", "Rbottom vref vss 6k", "Rbp vdd vbp 100k",
                      "Rbp2 vbp vss 200k", "Rbpp vbpp vss 10k")
    values, _ = simulate(tmp_path, "op", subcircuit, expect=["vref", "idd_ua"])
    report(f"vref = {values['vref']:.6f} (hand 0.6), idd_ua = {values['idd_ua']:.4f} "
           f"(hand 110)")
    assert values["vref"] == pytest.approx(0.6, rel=1e-6)
    assert values["idd_ua"] == pytest.approx(110, rel=1e-4)


@pytest.mark.parametrize("bench", ["tc", "psrr", "startup", "startup_cycle", "line", "noise",
                                   "loop"])
def test_every_deck_is_silent_when_stuck(bench, tmp_path, report):
    if bench == "loop":
        subcircuit, dut = two_pole_cell(1000.0, 100.0, 100e3, vref=0.3), LOOP_DUT
    else:
        subcircuit = cell("Rtop vdd vref 27k", "Rbottom vref vss 3k", "Rbpp vbpp vss 10k",
                          "Rbp vbp vss 100k")
        dut = DUT
    values, log = simulate(tmp_path, bench, subcircuit, dut=dut,
                           parameters=[".param ramp=1u hold=0 toff=50u"])
    report(f"{bench} with vref at 0.3 V: figures {sorted(values)}")
    assert "no figure is printed" in log
    assert not set(values) & {"tc_ppm", "psrr_db", "settle_us", "line_mv_per_v", "vn_uvrms",
                              *loop.FIGURES}


# ---------------------------------------------------------------- the loop bench's command

def test_the_loop_command_needs_signoff_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["ref_pmu", "benches/ref_pmu/loop.sp"]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert loop.main(["ref_pmu"]) == 2


@pytest.mark.parametrize("netlist", ["", ".subckt ref_pmu vdd vss vref vbp vbpp\n.ends\n"],
                         ids=["empty", "no second stage"])
def test_the_loop_command_fails_on_a_netlist_it_cannot_cut(netlist, tmp_path, monkeypatch,
                                                           capsys):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "loop.sp").write_text("* loop\n.end\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["ref_pmu", str(tmp_path / "loop.sp")]) == 1
    assert "obeyspec.loop:" in capsys.readouterr().err
