# Robustness study's input and output

import os

import pytest

from obeyspec import robustness
from obeyspec.robustness import StudyError

PMU = "specs/pmu.toml"


def test_a_specification_takes_its_vref_and_supply_row(repo_root):
    text = robustness.spec_text((repo_root / PMU).read_text(), 0.55, 12)
    assert "\nvref = 0.55\n" in text
    assert "supply_current_ua = { max = 12, vdd = 3.6, temp = 125 }" in text
    assert robustness.ends(text) == ("-40,125", "3,3.6")


@pytest.mark.parametrize("old, new, message", [
    ("vref = 0.6\n", "", "vref"),
    ("supply_current_ua = { max = 15,", "supply_current_ua = {", "supply_current_ua")])
def test_a_specification_without_the_line_to_replace_is_refused(repo_root, old, new, message):
    base = (repo_root / PMU).read_text()
    assert old in base
    with pytest.raises(StudyError, match=message):
        robustness.spec_text(base.replace(old, new), 0.55, 12)


def test_a_specification_without_its_ranges_is_refused(repo_root):
    base = (repo_root / PMU).read_text().replace("[temperature]", "[temperatures]")
    with pytest.raises(StudyError, match="temperature"):
        robustness.ends(base)


def output(*lines):
    return "\n".join(["Not a sign-off. Schematic of ref_pmu"] + list(lines) +
                      ["row psrr, met: 80 dB (at least 45)"])


def test_each_run_gives_its_figure_or_its_words_and_an_absent_run_is_a_miss(monkeypatch):
    monkeypatch.setattr(robustness, "BENCHES", ("op", "psrr"))
    monkeypatch.setattr(robustness, "CORNERS", ("slow",))
    runs = robustness.parse(output(
        "psrr slow temp=125.0 vdd=3.6: no line 'name = number' was printed",
        "op slow temp=125.0 vdd=3.6: vref=0.55388, idd_ua=8.9836",
        "psrr slow temp=-40.0 vdd=3.0: psrr_db=79.055",
        "op slow temp=-40.0 vdd=3.0: idd_ua=9.1",
        "noise slow temp=-40.0 vdd=3.0: vn_uvrms=21.7"), "-40,125", "3.0,3.6")
    assert runs[("op", "slow", 125.0, 3.6)] == 0.55388
    assert runs[("psrr", "slow", -40.0, 3.0)] == 79.055
    assert runs[("psrr", "slow", 125.0, 3.6)] == "no line 'name = number' was printed"
    # a run that printed other figures but not the bench's own is a miss
    assert isinstance(runs[("op", "slow", -40.0, 3.0)], str)
    assert runs[("op", "slow", 125.0, 3.0)] == "signoff sim printed no line for this run"
    assert len(runs) == 8 and ("noise", "slow", -40.0, 3.0) not in runs


def test_the_same_runs_in_the_other_order_read_the_same(monkeypatch):
    monkeypatch.setattr(robustness, "BENCHES", ("op",))
    monkeypatch.setattr(robustness, "CORNERS", ("typ",))
    lines = ["op typ temp=-40.0 vdd=3.0: vref=0.5507, idd_ua=9.9",
             "op typ temp=125.0 vdd=3.0: vref=0.5499, idd_ua=9.8"]
    forward = robustness.parse(output(*lines), "-40,125", "3.0")
    backward = robustness.parse(output(*reversed(lines)), "-40,125", "3.0")
    assert forward == backward == {("op", "typ", -40.0, 3.0): 0.5507,
                                   ("op", "typ", 125.0, 3.0): 0.5499}


@pytest.mark.parametrize("line, message", [
    ("op typ temp=-40.0 vdd=3.0: vref=0.55x", "no number"),
    ("op typ temp=cold vdd=3.0: vref=0.55", "without a temperature"),
    ("op typ vdd=3.0: vref=0.55", "without a temperature")])
def test_a_garbled_line_fails(monkeypatch, line, message):
    monkeypatch.setattr(robustness, "BENCHES", ("op",))
    with pytest.raises(StudyError, match=message):
        robustness.parse(output(line), "-40", "3.0")


def test_a_misses_cause_is_the_decks_own_words(tmp_path):
    run = tmp_path / "psrr" / "slow_temp_125.0_vdd_3.6"
    run.mkdir(parents=True)
    (run / "run.log").write_text("walk: ends at 125 C\npsrr: vdd - vbpp at 0.805 V or less, "
                                 "so no figure is printed\n")
    assert robustness.cause(tmp_path, "psrr", "slow", 125.0, 3.6).startswith("psrr: vdd - vbpp")
    (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nError: op failed\n")
    assert robustness.cause(tmp_path, "psrr", "slow", 125.0, 3.6) == "Error: op failed"
    assert robustness.cause(tmp_path, "psrr", "slow", -40.0, 3.6) == ""


def test_a_design_is_taken_over_only_when_its_output_was_written(tmp_path):
    assert robustness.kept(tmp_path) is None
    (tmp_path / "spec.toml").write_text("vref = 0.6\n")
    assert robustness.kept(tmp_path) is None
    (tmp_path / "sim.txt").write_text("")
    os.utime(tmp_path / "spec.toml", (1000.0, 1000.0))
    os.utime(tmp_path / "sim.txt", (1600.0, 1600.0))
    assert robustness.kept(tmp_path) == 600.0


@pytest.mark.parametrize("output, words", [
    ("wrote design/ref_pmu.toml\n\nevery figure meets its binding target\n", "sized"),
    ("1 figure(s) miss their targets:\n  miss: psrr 44.1 dB below 45 dB\n", "sized with misses"),
    ("", "sized with misses")])
def test_a_sizing_is_read_from_what_size_ref_printed(output, words):
    assert robustness.sizing_words(output) == words
