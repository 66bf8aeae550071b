# Inputs of obeyspec characterise, and the runs that must write nothing

import shutil

import pytest

from obeyspec import characterise, cli, kit

GOOD = ["characterise", "npn13G2", "--ic", "1u", "--temps", "-40:125:15"]


# ---------------------------------------------------------------- parsers

def test_the_issue_temperatures_hold_both_ends():
    temps = characterise.parse_temps("-40:125:15")
    assert temps[0] == -40 and temps[-1] == 125 and len(temps) == 12


def test_four_temperatures_are_enough_and_three_are_not():
    assert characterise.parse_temps("0:30:10") == [0, 10, 20, 30]
    with pytest.raises(characterise.CharacteriseError, match="3 temperatures"):
        characterise.parse_temps("0:20:10")


@pytest.mark.parametrize("text, words", [
    ("", "start:stop:step"),
    ("-40:125", "start:stop:step"),
    ("-40:125:15:5", "start:stop:step"),
    ("a:125:15", "start:stop:step"),
    ("-40:125:x", "start:stop:step"),
    ("-40::15", "start:stop:step"),
    ("-40:125:0", "above 0"),
    ("-40:125:-15", "above 0"),
    ("125:-40:15", "below the start"),
    ("-40:-40.5:0.5", "below the start"),
    ("-40:125:20", "whole number of steps"),
    ("-300:0:100", "0 K"),
])
def test_bad_temperatures_are_named(text, words):
    with pytest.raises(characterise.CharacteriseError, match=words) as failure:
        characterise.parse_temps(text)
    assert "--temps" in str(failure.value)


@pytest.mark.parametrize("text, amperes", [("1u", 1e-6), ("100n", 1e-7), ("1e-6", 1e-6),
                                           ("2.5uA", 2.5e-6), ("1f", 1e-15)])
def test_currents_are_read_with_their_scale(text, amperes):
    assert characterise.parse_current(text) == pytest.approx(amperes, rel=1e-12)


@pytest.mark.parametrize("text, words", [("0", "above 0"), ("0u", "above 0"),
                                         ("-1u", "above 0"), ("", "such as"),
                                         ("1x", "such as"), ("u", "such as"),
                                         ("1 u", "such as")])
def test_bad_currents_are_named(text, words):
    with pytest.raises(characterise.CharacteriseError, match=words) as failure:
        characterise.parse_current(text)
    assert "--ic" in str(failure.value)


def test_corners_keep_their_order():
    assert characterise.parse_corners("slow,typ") == ["slow", "typ"]


@pytest.mark.parametrize("text, words", [("", "names such as"), ("typ,", "names such as"),
                                         ("typ,hot", "unknown corner 'hot'"),
                                         ("hbt_typ", "unknown corner"),
                                         ("typ,typ", "twice")])
def test_bad_corners_are_named(text, words):
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.parse_corners(text)


@pytest.mark.parametrize("text", ["0", "-1", "a", "", "1.5"])
def test_bad_device_counts_are_named(text):
    with pytest.raises(characterise.CharacteriseError, match="--devices"):
        characterise.parse_devices(text)


# ---------------------------------------------------------------- the command

def run_command(arguments, capsys):
    status = cli.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out + captured.err


@pytest.fixture
def workspace(tmp_path, monkeypatch):
    """An empty working folder with an old output file that must survive a failure."""
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "old.toml"
    out.write_text("# an earlier result\n")
    return out


@pytest.mark.parametrize("change, words", [
    (["--kit", "nokit"], "kit 'nokit'"),
    (["--temps=-40:125"], "--temps"),
    (["--temps=125:-40:15"], "below the start"),
    (["--temps=-40:125:0"], "above 0"),
    (["--ic", "0"], "--ic"),
    (["--ic", "-1u"], "--ic"),
    (["--corners", "typ,hot"], "'hot'"),
    (["--devices", "0"], "--devices"),
])
def test_bad_input_ends_with_a_message_and_writes_nothing(change, words, workspace, capsys):
    arguments = GOOD + change + ["--out", str(workspace)]
    status, text = run_command(arguments, capsys)
    assert status != 0
    assert words in text
    assert workspace.read_text() == "# an earlier result\n"
    assert not (workspace.parent / "build").exists()


@pytest.mark.parametrize("arguments, words", [
    (["characterise", "--ic", "1u", "--temps", "-40:125:15"], "device"),
    (["characterise", "npn13G2", "--ic", "1u"], "--temps"),
    (["characterise", "npn13G2", "--temps", "-40:125:15"], "--ic"),
])
def test_a_missing_argument_is_named(arguments, words, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as caught:
        cli.main(arguments)
    assert caught.value.code not in (0, None)
    assert words in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_device_the_kit_lacks_is_named(workspace, capsys):
    arguments = ["characterise", "npn99", "--ic", "1u", "--temps", "-40:125:15", "--out", str(workspace)]
    status, text = run_command(arguments, capsys)
    assert status != 0
    assert "no device 'npn99'" in text and "npn13G2" in text
    assert workspace.read_text() == "# an earlier result\n"


def test_an_unset_pdk_root_is_named(workspace, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, text = run_command(GOOD + ["--out", str(workspace)], capsys)
    assert status != 0 and "PDK_ROOT" in text
    assert workspace.read_text() == "# an earlier result\n"


def test_a_missing_ngspice_is_named(workspace, capsys, monkeypatch, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    status, text = run_command(GOOD + ["--out", str(workspace)], capsys)
    assert status != 0 and "ngspice is not on PATH" in text
    assert workspace.read_text() == "# an earlier result\n"


def test_a_failed_ngspice_run_is_named(workspace, capsys, monkeypatch, tmp_path):
    # a kit whose typical section includes a model file that is not there
    models = tmp_path / "pdk" / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    sections = "".join(f".LIB {name}\n.include sg13g2_hbt_gone.lib\n.ENDL {name}\n"
                       for name in kit.HBT_SECTIONS.values())
    (models / kit.HBT_LIBRARY).write_text(sections)
    (models / kit.HBT_MODELS).write_text(".subckt npn13G2 c b e bn\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    status, text = run_command(GOOD + ["--out", str(workspace)], capsys)
    assert status != 0
    assert "ngspice failed on" in text and "npn13G2_typ.cir" in text
    assert "sg13g2_hbt_gone.lib" in text
    assert workspace.read_text() == "# an earlier result\n"


def test_a_kit_without_a_corner_section_is_named(workspace, capsys, monkeypatch, tmp_path):
    source = kit.models_folder(kit.root())
    models = tmp_path / "pdk" / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(source / kit.HBT_MODELS, models)
    text = (source / kit.HBT_LIBRARY).read_text()
    (models / kit.HBT_LIBRARY).write_text(text.replace(".LIB hbt_wcs\n", ".LIB hbt_other\n"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    status, output = run_command(GOOD + ["--out", str(workspace)], capsys)
    assert status != 0 and "no section hbt_wcs" in output
    assert workspace.read_text() == "# an earlier result\n"


def test_the_named_command_leaves_out_defaults_and_keeps_the_rest():
    base = "obeyspec characterise npn13G2 --ic 1u --temps -40:125:15"
    assert characterise.command_line("npn13G2", "1u", "-40:125:15", "typ,fast,slow",
                                     "1") == base
    assert characterise.command_line("npn13G2", "1u", "-40:125:15", "typ", "25") == \
        base + " --corners typ --devices 25"
