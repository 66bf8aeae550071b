# The start-up bench where the supply ramp ends and the hold lets go

import math
import re

import pytest

from obeyspec import benches

# fast, held, a 1 ms ramp, 125 C, 3.6 V; with the hold a switch, the mismatch samples below
# stalled there (signoff sim of the startup row, seeds by sample). The sensor's nominal run at
# that condition is left to CI's signoff sim of its startup row on the same schematic.
CONDITION = dict(corner="fast", temp=125, vdd=3.6, params="ramp=1m hold=1")
RUNS = [("ref_pmu", None), ("ref_pmu", 12), ("ref_pmu", 35), ("ref_third", None),
        ("ref_third", 1)]
THIRD = [('name = "ref_pmu"', 'name = "ref_third"'), ("vref = 0.6", "vref = 0.5"),
         ("psrr_db = { min = 45,", "psrr_db = { min = 50,")]


def library_order(netlist_text, cell):
    """The netlist's subcircuits in the order of the cells of signoff's library (the array,
    the resistor row, the reference), in which signoff writes them."""
    blocks = {name: text for text, name in re.findall(
        r"(^\.subckt (\S+) .*?^\.ends\b[^\n]*)", netlist_text, re.MULTILINE | re.DOTALL)}
    order = ["hbt_array", f"{cell}_res", cell]
    assert set(order) <= set(blocks), f"the netlist lacks one of {order}"
    return "\n".join(blocks[name] for name in order) + "\n"


@pytest.fixture(scope="module")
def designs(repo_root, tmp_path_factory, spec_copy, size_spec, xschem_netlist):
    """The deck and the netlist of pmu and of a third design sized here."""
    found = {}
    for cell in ("ref_pmu",):
        found[cell] = ((repo_root / "benches" / cell / "startup.sp").read_text(),
                       (repo_root / "build" / "netlist" / f"{cell}.spice").read_text())
    folder = tmp_path_factory.mktemp("third")
    status, _, stderr = size_spec(folder / "out", spec_copy(folder, "third.toml", THIRD))
    assert status == 0, stderr
    found["ref_third"] = ((folder / "out" / "benches" / "ref_third" / "startup.sp").read_text(),
                          xschem_netlist(folder / "out", "ref_third"))
    return found


@pytest.mark.parametrize("cell, seed", RUNS,
                         ids=[f"{cell}-{'nominal' if seed is None else f'sample{seed}'}"
                              for cell, seed in RUNS])
def test_every_run_at_the_ramps_end_gives_a_value(repo_root, designs, run_deck, cell, seed,
                                                  report):
    deck, netlist = designs[cell]
    name = f"{cell}_release_{'nominal' if seed is None else seed}"
    values = run_deck(library_order(netlist, cell), deck, name,
                      repo_root / "build" / "tests" / "startup_release", seed=seed,
                      **CONDITION)
    report(f"{cell}, {'nominal' if seed is None else f'seed {seed}'}, fast, held, 1 ms ramp, "
           f"125 C, 3.6 V: "
           + (f"settles in {values['settle_us']:.2f} us" if "settle_us" in values
              else "no settle time"))
    assert "settle_us" in values
    assert 0 <= values["settle_us"] <= 100


def test_the_hold_is_open_at_the_operating_point_and_closed_during_the_ramp():
    limits = benches.Bounds(vref=0.6, headroom=0.5, vdd_min=3.0, vdd_max=3.6, temp_min=-40.0,
                            temp_nominal=27.0, temp_max=125.0, psrr_hz=1e3,
                            noise_band=(0.1, 10.0), band_pct=1.0, window=300e-6,
                            powered=100e-6, fall=1e-6)
    text = benches.deck("startup", "ref_pmu", "test", "Xdut vdd 0 vref vbp vbpp ref_pmu", [],
                        limits)
    hold = re.search(r"^Bhold vdd vbp I = v\(vdd, vbp\) \* \(\{hold\} \* u\(time - 1p\) \* "
                     r"([\d.e-]+) \* exp\(-pwl\(time - \{ramp\}, -1, 0, 0, 0, (.*)\)\) \+ "
                     r"([\d.e-]+)\)$", text, re.MULTILINE)
    assert hold, "the hold is not written as the test expects"
    closed, leak = float(hold.group(1)), float(hold.group(3))
    folds = [float(value) for value in hold.group(2).split(", ")[1::2]]
    times = [value for value in hold.group(2).split(", ")[0::2]]
    breakpoints = re.findall(r"\{ramp \+ (\d+) \* 100n\} (\d+)", text)

    # closed while the ramp runs, open at the operating point (time 0, u() is 0) and at the end
    assert closed >= 1e-3 and leak <= 1e-13
    assert closed * math.exp(-folds[-1]) + leak <= 1e-13
    assert folds == sorted(folds) and len(folds) == len(breakpoints)
    assert [f"{int(step) * 100}n" for step, _ in breakpoints] == times
