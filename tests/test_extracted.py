# The loop and sweep commands on signoff's rc extraction of ref_pmu

import re
import tomllib

import pytest

from obeyspec import command, kit, loop, sweep

CONDITION = {"corner": "slow", "temp": 125, "vdd": 3.0}


@pytest.fixture(scope="module")
def extracted(repo_root):
    # make extracted writes it with signoff extract signoff/ref_pmu_rc.toml ref_pmu
    path = repo_root / "build" / "extracted" / "ref_pmu.spice"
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


def loop_figures(repo_root, netlist_text, name):
    lines = loop.measure(*inputs(repo_root, netlist_text, "loop", name),
                         osdi=kit.osdi_files(kit.root()))
    return {key.strip(): float(value) for key, _, value in
            (line.partition("=") for line in lines if not line.startswith("loop:"))}


def test_the_extraction_has_pieces_of_the_nets_that_the_commands_break(extracted, report):
    nodes = set(re.findall(r"\S+", "\n".join(line for line in extracted.splitlines()
                                             if line[:1] in "XRC")))
    pieces = {name: sum(command.net(node) == name for node in nodes) for name in ("vbc", "vo1")}
    report(f"pieces in signoff's rc extraction: vbc {pieces['vbc']}, vo1 {pieces['vo1']}")
    assert pieces["vbc"] > 1 and pieces["vo1"] > 1


def test_the_loop_after_extraction_agrees_with_the_schematic(repo_root, extracted, schematic,
                                                            report):
    cut, gate = loop.broken(extracted, "ref_pmu")
    assert command.net(gate) == "vo1"
    drawn = loop_figures(repo_root, schematic, "loop_schematic")
    after = loop_figures(repo_root, extracted, "loop_rc")
    report(f"loop at slow, 125 C, 3.0 V: schematic {drawn['loop_gain_db']:.2f} dB, "
           f"{drawn['phase_margin_deg']:.1f} degrees; rc extraction "
           f"{after['loop_gain_db']:.2f} dB, {after['phase_margin_deg']:.1f} degrees, cut at {gate}")
    assert after["loop_gain_db"] == pytest.approx(drawn["loop_gain_db"], abs=3)
    assert after["phase_margin_deg"] == pytest.approx(drawn["phase_margin_deg"], abs=10)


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


def test_the_reduced_netlist_keeps_the_nets_that_the_benches_probe(repo_root, extracted):
    path = repo_root / "build" / "extracted" / "ref_pmu_reduced.spice"
    assert path.is_file(), f"{path} is missing; run make extracted first"
    text = path.read_text()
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
