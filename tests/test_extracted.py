# The loop and sweep commands on signoff's rc extraction of ref_pmu, and the loop on the
# reduced copy that signoff's benches run

import re
import tomllib

import pytest

from obeyspec import command, kit, loop, ngspice, sweep

CONDITION = {"corner": "slow", "temp": 125, "vdd": 3.0}


@pytest.fixture(scope="module")
def extracted(repo_root):
    # make extracted writes it with signoff extract signoff/ref_pmu_rc.toml ref_pmu
    path = repo_root / "build" / "extracted" / "ref_pmu.spice"
    assert path.is_file(), f"{path} is missing; run make extracted first"
    return path.read_text()


@pytest.fixture(scope="module")
def reduced(repo_root):
    # make extracted writes it with obeyspec reduce, and signoff's benches run on it
    path = repo_root / "build" / "extracted" / "ref_pmu_reduced.spice"
    assert path.is_file(), f"{path} is missing; run make extracted first"
    return path.read_text()


@pytest.fixture(scope="module")
def schematic(repo_root):
    path = repo_root / "build" / "netlist" / "ref_pmu.spice"
    assert path.is_file(), f"{path} is missing; run make netlists first"
    return path.read_text()


def inputs(repo_root, netlist_text, bench, name):
    """What signoff gives a command bench, for one netlist at the condition."""
    folder = repo_root / "build" / "tests" / "extracted" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    header = [f"* {name}", *kit.corner_lines(kit.root(), CONDITION["corner"]),
              f".temp {CONDITION['temp']}", f".param vdd={CONDITION['vdd']}", ""]
    (folder / "header.spice").write_text("\n".join(header))
    body = (repo_root / "benches" / "ref_pmu" / f"{bench}.sp").read_text()
    return "ref_pmu", body, folder / "cells.spice", folder / "header.spice", folder


# the lines of an ngspice log that tell how it sought an operating point
CONVERGENCE = re.compile(r"gmin|source|singular|NaN|transient op|timestep|error", re.I)


def loop_figures(repo_root, netlist_text, name):
    folder_inputs = inputs(repo_root, netlist_text, "loop", name)
    try:
        lines = loop.measure(*folder_inputs, osdi=kit.osdi_files(kit.root()))
    except ngspice.NgspiceError as error:
        log = folder_inputs[-1] / "loop.log"
        text = log.read_text() if log.is_file() else ""
        notes = [line for line in text.splitlines() if CONVERGENCE.search(line)]
        raise AssertionError("\n".join([str(error), "the log's convergence lines:", *notes]))
    return {key.strip(): float(value) for key, _, value in
            (line.partition("=") for line in lines if not line.startswith("loop:"))}


@pytest.fixture(scope="module")
def drawn(repo_root, schematic):
    return loop_figures(repo_root, schematic, "loop_schematic")


def test_the_extraction_has_pieces_of_the_nets_that_the_commands_break(extracted, report):
    nodes = set(re.findall(r"\S+", "\n".join(line for line in extracted.splitlines()
                                             if line[:1] in "XRC")))
    pieces = {name: sum(command.net(node) == name for node in nodes) for name in ("vbc", "vo1")}
    report(f"pieces in signoff's rc extraction: vbc {pieces['vbc']}, vo1 {pieces['vo1']}")
    assert pieces["vbc"] > 1 and pieces["vo1"] > 1
    # the loop command cuts one of them, the second stage's gate
    _, gate = loop.broken(extracted, "ref_pmu")
    assert command.net(gate) == "vo1"


# Magic's rc netlist as it stands keeps the array's dummies, each an npn13g2 with all four
# pins on vss, and ngspice warns of a singular matrix at their inner nodes (x455's collCI,
# x481's baseBI) on its way to the operating point; the reduced netlist drops them
RAW_MISS = ("listed miss: in the CI run of 4948d9b ngspice found no operating point of this "
            "netlist at slow, 125 C, 3.0 V (Transient op failed, timestep too small, the last "
            "of its methods after gmin and source stepping)")


def agrees(repo_root, netlist_text, name, label, drawn, report):
    """Cut the netlist's loop at a piece of vo1 and hold its figures to the schematic's."""
    _, gate = loop.broken(netlist_text, "ref_pmu")
    assert command.net(gate) == "vo1"
    after = loop_figures(repo_root, netlist_text, name)
    report(f"loop at slow, 125 C, 3.0 V: schematic {drawn['loop_gain_db']:.2f} dB, "
           f"{drawn['phase_margin_deg']:.1f} degrees; {label} "
           f"{after['loop_gain_db']:.2f} dB, {after['phase_margin_deg']:.1f} degrees, cut at {gate}")
    assert after["loop_gain_db"] == pytest.approx(drawn["loop_gain_db"], abs=3)
    assert after["phase_margin_deg"] == pytest.approx(drawn["phase_margin_deg"], abs=10)


@pytest.mark.xfail(reason=RAW_MISS, strict=False)
def test_the_loop_after_extraction_agrees_with_the_schematic(repo_root, extracted, drawn,
                                                            report):
    agrees(repo_root, extracted, "loop_rc", "rc extraction", drawn, report)


def test_the_loop_on_the_reduced_extraction_agrees_with_the_schematic(repo_root, reduced, drawn,
                                                                     report):
    agrees(repo_root, reduced, "loop_reduced", "reduced rc extraction", drawn, report)


def test_the_sweep_after_extraction_takes_off_every_piece_and_finds_one_state(
        repo_root, extracted, report):
    _, pieces = sweep.broken(extracted, "ref_pmu")
    found, supply, solver = sweep.run(*inputs(repo_root, extracted, "startup_sweep",
                                              "sweep_rc"), osdi=kit.osdi_files(kit.root()))
    report(f"sweep at slow, 125 C, 3.0 V on the rc extraction, solved with {solver}: {pieces} "
           f"pieces of vbc, "
           f"equilibria at vdd - vbc = {', '.join(f'{supply - value:.3f}' for value in found)} V")
    assert pieces > 1
    assert len(found) == 1


def test_the_sweep_refuses_an_extraction_without_vbc(extracted):
    renamed = re.sub(r"\bvbc(?=\s|__)", "vbx", extracted)
    with pytest.raises(sweep.SweepError, match="vbc"):
        sweep.broken(renamed, "ref_pmu")


def test_the_reduced_netlist_keeps_the_nets_that_the_benches_probe(repo_root, extracted,
                                                                   reduced):
    text = reduced
    assert text.startswith("* ref_pmu, reduced by obeyspec reduce")
    nodes = set(re.findall(r"\S+", "\n".join(line.split("=")[0] for line in text.splitlines()
                                             if line[:1] in "XRC")))
    for name in ("vbc", "vo1", "va", "vb", "vq2", "vref", "vbp", "vbpp"):
        assert name in nodes, f"the reduced netlist lost the node {name}"

    # the array's dummies go, and every balancing device keeps selft=0
    design = tomllib.loads((repo_root / "design" / "ref_pmu.toml").read_text())
    assert text.count("selft=0") == design["balancing"]["devices"]
    # the 3 x 3 units of side x side devices, in a ring of dummies one device wide
    grid = 3 * design["array"]["side"]
    dummies = (grid + 2) ** 2 - grid ** 2
    assert text.count("npn13g2") == extracted.count("npn13g2") - dummies
