# The start-up sweep's own measurement, on lists and on ideal cells with known answers

import math

import numpy as np
import pytest

from obeyspec import benches, ngspice, sweep

VDD = 3.0


# ---------------------------------------------------------------- equilibria of lists

def forced_values():
    return np.linspace(VDD, 0.0, 401)


@pytest.mark.parametrize("order", ["down", "up"])
@pytest.mark.parametrize("returned, expected", [
    (lambda x: 1e-6 * (x - 1.5), [1.5]),                                    # one crossing
    (lambda x: 1e-6 * (x - 0.5) * (x - 1.5) * (x - 2.5), [2.5, 1.5, 0.5]),  # a latch
    (lambda x: 1e-6 * (VDD - x) ** 2, [VDD]),                               # a touch at the rail
    (lambda x: 1e-6 * (x - 1.5) ** 2 + 2e-11, []),                          # passes near, no touch
], ids=["one", "three", "rail", "near"])
def test_the_equilibria_of_known_returns(returned, expected, order):
    forced = forced_values()
    if order == "up":
        forced = forced[::-1]
        expected = expected[::-1]
    found = sweep.equilibria(forced, returned(forced))
    assert found == pytest.approx(expected, abs=2e-3)


def test_a_touch_that_does_not_cross_counts_once():
    # the returned current reaches nothing at 1.5 V and rises again on both sides
    forced = forced_values()
    found = sweep.equilibria(forced, 1e-6 * (forced - 1.5) ** 2)
    assert found == pytest.approx([1.5], abs=2e-3)


@pytest.mark.parametrize("near", [sweep.TOUCH * 0.9, sweep.TOUCH * 1.1])
def test_a_touch_just_inside_and_just_past_its_limit(near):
    forced = forced_values()
    returned = near + 1e-6 * (forced - 1.5) ** 2
    assert len(sweep.equilibria(forced, returned)) == (1 if near <= sweep.TOUCH else 0)


def test_a_repeated_first_step_is_taken():
    forced = np.concatenate([[VDD], forced_values()])
    assert sweep.equilibria(forced, 1e-6 * (forced - 1.5)) == pytest.approx([1.5], abs=2e-3)


@pytest.mark.parametrize("forced, returned", [
    ([3.0, 2.0, 1.0], [1.0, 2.0]),                  # lengths differ
    ([3.0], [1.0]),                                 # one step
    ([3.0, 2.0, 2.5], [1.0, 1.0, 1.0]),             # runs both ways
    ([3.0, 3.0, 3.0], [1.0, 1.0, 1.0]),             # does not run
    ([3.0, 2.0, 1.0], [1.0, math.nan, 1.0]),        # a value is no number
    ([[3.0, 2.0]], [[1.0, 1.0]]),                   # not a list
])
def test_garbled_lists_are_refused(forced, returned):
    with pytest.raises(sweep.SweepError):
        sweep.equilibria(forced, returned)


def test_a_short_data_file_is_refused(tmp_path):
    # a sweep that stopped early has fewer steps than the bench asks for
    path = tmp_path / sweep.DATA
    path.write_text("".join(f"{i / 10} {VDD - i / 10} 1.5\n" for i in range(10)))
    with pytest.raises(sweep.SweepError, match="a step failed"):
        sweep.read_data(path)


@pytest.mark.parametrize("text", ["", "garbled\n", "0 1\n0 1\n"])
def test_a_garbled_data_file_is_refused(tmp_path, text):
    path = tmp_path / sweep.DATA
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_data(path)


def test_a_missing_data_file_is_refused(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_data(tmp_path / sweep.DATA)


# ---------------------------------------------------------------- the cut

CELL = """.subckt ref_pmu vdd vss vref vbp vbpp
XMPD vbp vbp sd vdd sg13_hv_pmos w=5u l=10u ng=1 m=1
XMCD vbc vbc vbp vbp sg13_hv_pmos w=10u l=1u ng=1 m=1
XMN5 vbc vo1 vss vss sg13_hv_nmos w=10u l=10u ng=1 m=1
.ends
"""


def test_the_cut_brings_vbc_out_and_changes_no_device():
    cut, pieces = sweep.broken(CELL, "ref_pmu")
    lines = cut.splitlines()
    assert lines[0] == ".subckt ref_pmu_sweep vdd vss vref vbp vbpp vbc"
    assert lines[1:] == CELL.splitlines()[1:]
    assert pieces == 1


# vbc in three pieces, as signoff's rc extraction names them, and the second stage on them
EXTRACTED = """.subckt ref_pmu vdd vss vref vbp vbpp
XMPD vbp__label2xt0 vbp sd vdd sg13_hv_pmos w=5u l=10u
XMCD vbc__label12xt0 vbc__label12xt0 vbp vbp sg13_hv_pmos w=10u l=1u
XMN5 vbc__label12xt1 vo1__label0xt3 vss__label21xt5 vss sg13_hv_nmos w=10u l=10u
Rw0 vbc vbc__label12xt0 27.7
Rw1 vbc vbc__label12xt1 79.3
Rw2 vo1 vo1__label0xt3 12.0
Rw3 vss vss__label21xt5 3.0
Cw0 vbc__label12xt1 vo1 1.2e-17
.ends
"""


def test_the_cut_of_an_extracted_cell_counts_every_piece_of_vbc():
    cut, pieces = sweep.broken(EXTRACTED, "ref_pmu")
    assert cut.splitlines()[0] == ".subckt ref_pmu_sweep vdd vss vref vbp vbpp vbc"
    assert cut.splitlines()[1:] == EXTRACTED.splitlines()[1:]
    assert pieces == 3


def test_pieces_of_vbc_with_no_node_named_vbc_are_refused():
    netlist = EXTRACTED.replace("Rw0 vbc vbc__", "Rw0 vbc__label12xn0 vbc__").replace(
        "Rw1 vbc vbc__", "Rw1 vbc__label12xn0 vbc__")
    with pytest.raises(sweep.SweepError, match="no node named vbc"):
        sweep.broken(netlist, "ref_pmu")


@pytest.mark.parametrize("pieces, extra", [(1, 0.0), (3, 2.0)])
def test_the_shunts_of_the_other_pieces_are_taken_off(pieces, extra):
    forced = [0.0, 1.5, 3.0]
    returned = [1e-12, -2e-12, 5e-12]
    found = sweep.corrected(forced, returned, pieces)
    expected = [value + extra * volts / sweep.SHUNT for volts, value in zip(forced, returned)]
    assert list(found) == pytest.approx(expected, rel=1e-12, abs=1e-24)


def test_a_count_of_no_pieces_is_refused():
    with pytest.raises(sweep.SweepError):
        sweep.corrected([0.0, 1.0], [0.0, 0.0], 0)


@pytest.mark.parametrize("netlist, words", [
    (CELL.replace("vbc", "vbx"), "joins the node vbc"),
    (CELL.replace(".ends\n", ""), "no .ends"),
    (CELL.replace("ref_pmu", "ref_other"), "no subcircuit ref_pmu"),
    ("garbled", "no subcircuit"),
])
def test_a_netlist_that_cannot_be_cut_is_refused(netlist, words):
    with pytest.raises(sweep.SweepError, match=words):
        sweep.broken(netlist, "ref_pmu")


# ---------------------------------------------------------------- ideal cells

# The ideal cell takes a current from vbc by a set law of its voltage, so the bench's returned
# current is that law and its equilibria are the law's zeros. The bench takes its shunt's
# current at vbc (30 pA at 3 V) off the returned current. Left in, it would keep the touch
# case below at least 14 pA away from nothing, and the bench would find no equilibrium.
IDEAL = """.subckt idealpmos d g s b params: open=1
R1 d s {{open}}
.ends
.subckt ref_pmu vdd vss vref vbp vbpp
XMCD vbc vbc vbp vbp idealpmos open=1e16
Blaw vbc vss I = {law}
Rvbp vbp vss 1k
Rvref vref vss 1k
Rvbpp vbpp vdd 1k
.ends
"""


# The same cell with vbc in three pieces joined by wiring resistors, as after rc extraction,
# the law drawn from the farthest piece. Each piece has its own shunt, so without the
# command's correction the touch below would lie 60 pA away from nothing.
IDEAL_PIECES = IDEAL.replace("XMCD vbc vbc", "XMCD vbc__label1xt0 vbc__label1xt0").replace(
    "Blaw vbc vss I = {law}",
    "Blaw vbc__label1xt1 vss I = {law}\nRw0 vbc vbc__label1xt0 50\nRw1 vbc vbc__label1xt1 80")


def run_ideal(tmp_path, monkeypatch, law, cell=IDEAL):
    cells = tmp_path / "cells.spice"
    cells.write_text(cell.format(law=law))
    header = tmp_path / "header.spice"
    header.write_text(f"* ideal\n.param vdd={VDD}\n")
    deck = tmp_path / "startup_sweep.sp"
    limits = benches.Bounds(vref=0.6, headroom=0.5, vdd_min=3.0, vdd_max=3.6, temp_min=-40.0,
                            temp_nominal=27.0, temp_max=125.0, psrr_hz=1e3,
                            noise_band=(0.1, 10.0), band_pct=1.0, window=300e-6,
                            powered=100e-6, fall=1e-6)
    deck.write_text(benches.deck("startup_sweep", "ref_pmu", "tests/test_sweep.py",
                                 f"Xdut {benches.PORTS} vbc ref_pmu_sweep", [], limits))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return sweep.main(["ref_pmu", str(deck)])


@pytest.mark.parametrize("law, count", [
    ("1e-6 * (V(vbc) - 1.5)", 1),
    ("1e-6 * (V(vbc) - 0.5) * (V(vbc) - 1.5) * (V(vbc) - 2.5)", 3),
    (f"1e-6 * ({VDD} - V(vbc)) * ({VDD} - V(vbc))", 1),
    ("1e-6 * (V(vbc) - 1.5) * (V(vbc) - 1.5) * (V(vbc) - 1.5) * (V(vbc) - 1.5)", 1),
], ids=["one", "three", "rail", "touch"])
def test_the_bench_counts_the_equilibria_of_an_ideal_cell(tmp_path, monkeypatch, capsys, law,
                                                          count, report):
    assert run_ideal(tmp_path, monkeypatch, law) == 0
    out = capsys.readouterr().out
    report(" / ".join(line for line in out.splitlines() if line.startswith("sweep:")))
    assert f"crossings = {count}" in out.splitlines()


@pytest.mark.parametrize("law, count", [
    ("1e-6 * (V(vbc) - 0.5) * (V(vbc) - 1.5) * (V(vbc) - 2.5)", 3),
    ("1e-6 * (V(vbc) - 1.5) * (V(vbc) - 1.5) * (V(vbc) - 1.5) * (V(vbc) - 1.5)", 1),
], ids=["three", "touch"])
def test_the_bench_counts_the_equilibria_of_a_cell_with_vbc_in_pieces(tmp_path, monkeypatch,
                                                                      capsys, law, count,
                                                                      report):
    assert run_ideal(tmp_path, monkeypatch, law, IDEAL_PIECES) == 0
    out = capsys.readouterr().out
    report(" / ".join(line for line in out.splitlines() if line.startswith("sweep:")))
    assert f"crossings = {count}" in out.splitlines()


def test_a_step_that_fails_gives_no_figure(tmp_path, monkeypatch, capsys):
    # the law has no real value below 1 V, where the solver's first guess lies, so ngspice
    # stops at the first step; a sweep that stops part way is held by the short data file
    assert run_ideal(tmp_path, monkeypatch, "1e-6 * sqrt(V(vbc) - 1)") == 1
    captured = capsys.readouterr()
    assert "crossings" not in captured.out
    assert "obeyspec.sweep:" in captured.err


def test_without_the_signoff_settings_the_bench_refuses(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert sweep.main(["ref_pmu", "benches/ref_pmu/startup_sweep.sp"]) == 2
    assert "crossings" not in capsys.readouterr().out


def test_a_missing_netlist_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main(["ref_pmu", str(tmp_path / "none.sp")]) == 1
    assert "crossings" not in capsys.readouterr().out


def test_a_sweep_that_klu_cannot_start_is_swept_again_by_the_default_solver(
        tmp_path, monkeypatch, capsys, report):
    # KLU failed the first point of 2 of 40 mismatch samples of each cell; here the KLU run
    # is made to fail as that one did, and the default solver's deck must lack the KLU line
    real = ngspice.run
    decks = []

    def failing_klu(text, folder, name="deck.cir", expect=(), osdi=()):
        decks.append((name, sweep.KLU in text.split("\n")))
        if sweep.KLU in text.split("\n"):
            raise ngspice.NgspiceError(f"ngspice failed on {name}: Error: Transient op failed, "
                                       "timestep too small")
        return real(text, folder, name=name, expect=expect, osdi=osdi)

    monkeypatch.setattr(sweep.ngspice, "run", failing_klu)
    assert run_ideal(tmp_path, monkeypatch, "1e-6 * (V(vbc) - 1.5)") == 0
    out = capsys.readouterr().out
    report(" / ".join(line for line in out.splitlines() if line.startswith("sweep:")))
    assert decks == [("startup_sweep.cir", True), ("startup_sweep_default.cir", False)]
    assert "sweep: solved with the default solver after KLU failed" in out.splitlines()
    assert "crossings = 1" in out.splitlines()


def test_a_sweep_that_klu_starts_runs_once(tmp_path, monkeypatch, capsys):
    assert run_ideal(tmp_path, monkeypatch, "1e-6 * (V(vbc) - 1.5)") == 0
    out = capsys.readouterr().out
    assert "sweep: solved with KLU" in out.splitlines()
    assert not (tmp_path / "startup_sweep_default.cir").exists()
