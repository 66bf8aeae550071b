# The reduction of an RC-extracted netlist on small netlists with known answers, and the extraction study's copies of the decks

import pytest

from obeyspec import extraction_study, reduce

SCHEMATIC = """* schematic
.subckt cell vdd vss out
XQB[0] out vss vss vss npn13G2 Nx=10 selft=0
XM1 out vdd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""

EXTRACTED = """* cell, extracted
.subckt cell vdd vss out
X0 out__a vss vss__b vss npn13g2 nx=10
X1 out__c vdd vdd__d vdd sg13_hv_pmos w=1u l=1u
X2 vss vss__b vss vss npn13g2 nx=1
Rw0 out out__a {ra}
Rw1 out out__c 200
Rw2 vss vss__b 0.5
Cw0 out__a vdd__d {cc}
Cw1 out__c vss 1f
Rfloat0 vdd__d 0 1e15
.ends cell
"""


def reduced(ra="1.5", cc="2e-16", ohms=1.0, farads=1e-16):
    return reduce.reduce(EXTRACTED.format(ra=ra, cc=cc), SCHEMATIC, "cell", ohms, farads)


def lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and not line.startswith((".", "*"))}


def capacitances(text):
    return {tuple(words[:2]): float(words[2]) for name, words in lines(text).items()
            if name.startswith("C")}


@pytest.mark.parametrize("ohms, shorted", [(1.49, False), (1.51, True)])
def test_a_resistor_just_below_the_tolerance_is_shorted_onto_the_nets_name(ohms, shorted):
    text, counts = reduced(ohms=ohms)
    found = lines(text)
    assert ("Rw0" not in found) is shorted
    assert found["X0"][0] == ("out" if shorted else "out__a")
    assert "Rw1" in found


@pytest.mark.parametrize("farads, lumped", [(1.9e-16, False), (2.1e-16, True)])
def test_a_coupling_just_below_the_threshold_goes_to_ground_at_both_ends(farads, lumped):
    text, counts = reduced(farads=farads)
    caps = capacitances(text)
    if lumped:
        assert ("out__a", "vdd__d") not in caps
        assert caps[("out__a", "vss")] == pytest.approx(2e-16)
        assert caps[("vdd__d", "vss")] == pytest.approx(2e-16)
        assert counts["couplings lumped"] == 1
    else:
        assert caps[("out__a", "vdd__d")] == pytest.approx(2e-16)
        assert counts.get("couplings lumped", 0) == 0
    assert caps[("out__c", "vss")] == pytest.approx(1e-15)
    assert sum(caps.values()) == pytest.approx(1e-15 + 2e-16 * (2 if lumped else 1))


def test_a_ground_capacitor_on_a_merged_piece_is_added_to_the_plain_node():
    text, _ = reduced(ra="0.1", cc="1f", farads=1e-16)
    caps = capacitances(text)
    assert caps[("out", "vdd__d")] == pytest.approx(1e-15)


def test_dummies_go_and_the_schematics_instance_settings_stay():
    text, counts = reduced()
    found = lines(text)
    assert "X2" not in found
    assert "selft=0" in found["X0"]
    assert not any("selft" in word for word in found["X1"])
    assert counts["devices dropped, every pin on one net"] == 1
    assert "Rfloat0" in found


def test_the_vss_pieces_merge_when_their_resistor_is_below_the_tolerance():
    text, _ = reduced(ohms=1.0)
    assert lines(text)["X0"][2] == "vss"


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(".subckt cell", ".subckt other"), "no subcircuit cell"),
    (EXTRACTED.replace(".ends cell", ""), "has no .ends"),
    (EXTRACTED.replace("Rw1 out out__c 200", "Rw1 out out__c two"), "is no value"),
    (EXTRACTED.replace("Rw1 out out__c 200", "Rw1 out vdd 200"), "joins two nets"),
    (EXTRACTED.replace("Cw1 out__c vss 1f", "Cw1 out__c 1f"), "needs two nodes"),
    (EXTRACTED.replace("Cw1 out__c vss 1f", "V1 out__c vss 1"), "only devices"),
    (EXTRACTED.replace(".subckt cell vdd vss out", ".subckt cell vdd gnd out"), "no port vss"),
], ids=["cell", "ends", "value", "nets", "short", "source", "ground"])
def test_a_garbled_extraction_is_refused(text, message):
    with pytest.raises(reduce.ReductionError, match=message):
        reduce.reduce(text.format(ra="1", cc="1f"), SCHEMATIC, "cell", 1.0, 1e-16)


def test_schematic_devices_that_disagree_on_a_setting_are_refused():
    schematic = SCHEMATIC.replace("XM1", "XQB[1] out vss vss vss npn13G2 Nx=10\nXM1")
    with pytest.raises(reduce.ReductionError, match="differ in selft"):
        reduce.reduce(EXTRACTED.format(ra="1", cc="1f"), schematic, "cell", 1.0, 1e-16)


def test_a_negative_threshold_is_refused():
    with pytest.raises(reduce.ReductionError, match="negative"):
        reduced(ohms=-1.0)


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    code = reduce.main(["cell", str(tmp_path / "none.spice"), str(tmp_path / "none.spice"),
                        str(tmp_path / "out.spice"), "1", "0.1f"])
    assert code == 1
    assert "obeyspec.reduce" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_the_command_writes_the_reduced_netlist(tmp_path, capsys):
    (tmp_path / "raw.spice").write_text(EXTRACTED.format(ra="1", cc="1f"))
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    code = reduce.main(["cell", str(tmp_path / "raw.spice"), str(tmp_path / "schematic.spice"),
                        str(tmp_path / "out.spice"), "1", "0.1f"])
    assert code == 0
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* cell, reduced by obeyspec reduce")
    assert ".subckt cell vdd vss out" in text


def test_couplings_of_one_pair_of_nets_are_weighed_together():
    # two pieces of 0.6e-16 each between out and vdd add up to more than the threshold
    text = EXTRACTED.format(ra="1.5", cc="0.6e-16").replace(
        "Cw1 out__c vss 1f", "Cw1 out__c vss 1f\nCw2 out__c vdd__d 0.6e-16")
    kept, counts = reduce.reduce(text, SCHEMATIC, "cell", 1.0, 1e-16)
    assert counts.get("couplings lumped", 0) == 0
    assert capacitances(kept)[("out__a", "vdd__d")] == pytest.approx(0.6e-16)
    lumped, counts = reduce.reduce(text, SCHEMATIC, "cell", 1.0, 1.3e-16)
    assert counts["couplings lumped"] == 2



# ---------------------------------------------------------------- the study's deck copies

DECK = "* bench\nVdd vdd 0 3\n.control\nop\noption klu\ntran 1n 1u\n.endc\n.end\n"


def test_the_study_puts_klu_at_the_start_of_the_control_block():
    lines = extraction_study.with_solver(DECK, "klu").split("\n")
    assert lines[lines.index(".control") + 1] == "option klu"
    assert lines.count("option klu") == 1


def test_the_study_takes_klu_out_for_the_default_solver_and_leaves_the_committed_deck():
    assert "option klu" not in extraction_study.with_solver(DECK, "default")
    assert extraction_study.with_solver(DECK, "committed") == DECK


def test_the_study_refuses_a_deck_without_a_control_block():
    with pytest.raises(ValueError, match="no .control"):
        extraction_study.with_solver("* bench\n.end\n", "klu")


def test_the_study_times_a_run_from_its_folder(tmp_path):
    assert extraction_study.seconds(tmp_path) is None
    (tmp_path / "command.log.cmd").write_text("ngspice\n")
    (tmp_path / "command.log").write_text("done\n")
    took = extraction_study.seconds(tmp_path)
    assert took is not None and took >= 0
