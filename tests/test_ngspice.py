# The ngspice runner

import pytest

from obeyspec import ngspice

DIVIDER = """* divider of 1 V by two resistors of 1k and 3k
V1 in 0 DC 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
let middle = v(mid)
echo "mid_v = $&middle"
echo "ratio = 0.75"
.endc
.end
"""


# ---------------------------------------------------------------- parse_values

def test_values_are_read_from_name_equals_number_lines():
    text = "Circuit: * x\nvbe_0 = 0.756926\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\n" \
           "dvbe_0 = 4.2295e-02\nk = -3\n"
    assert ngspice.parse_values(text) == {"vbe_0": 0.756926, "dvbe_0": 0.042295, "k": -3.0}


@pytest.mark.parametrize("line", ["vbe_0 = abc", "vbe_0 = 0.75 V", "vbe_0 = ",
                                  "vbe_0 = nan", "vbe_0 = inf", "vbe_0 = 1e999"])
def test_a_garbled_value_fails(line):
    with pytest.raises(ngspice.NgspiceError, match="vbe_0"):
        ngspice.parse_values(f"ok = 1\n{line}\n", "x.cir")


def test_a_name_printed_twice_fails():
    with pytest.raises(ngspice.NgspiceError, match="more than once"):
        ngspice.parse_values("vbe_0 = 0.7\nvbe_0 = 0.7\n")


def test_the_first_error_line_is_the_one_named():
    text = "Note: fine\nError: unknown model npn99\nError: second\n"
    assert ngspice.first_error(text) == "Error: unknown model npn99"
    assert ngspice.first_error("Note: fine\nWarning: gmin\n") is None


# ---------------------------------------------------------------- run

def test_a_divider_gives_its_hand_value(tmp_path, report):
    values = ngspice.run(DIVIDER, tmp_path / "divider", expect=["mid_v", "ratio"])
    report(f"mid_v = {values['mid_v']} against 3k / 4k = 0.75 by hand")
    assert values["mid_v"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider" / "deck.cir").is_file()
    assert (tmp_path / "divider" / "deck.log").is_file()


def test_a_deck_without_one_thread_is_refused(tmp_path):
    text = DIVIDER.replace("set num_threads=1\n", "")
    with pytest.raises(ngspice.NgspiceError, match="num_threads=1"):
        ngspice.run(text, tmp_path / "threads")
    assert not (tmp_path / "threads" / "deck.cir").exists()


def test_a_missing_value_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="printed no vbe_0"):
        ngspice.run(DIVIDER, tmp_path / "missing", expect=["mid_v", "vbe_0"])


def test_a_failed_run_names_the_deck_and_its_first_error(tmp_path):
    text = DIVIDER.replace("R2 mid 0 3k", "XQ1 mid 0 0 0 npn99")
    with pytest.raises(ngspice.NgspiceError) as failure:
        ngspice.run(text, tmp_path / "broken", name="broken.cir")
    message = str(failure.value)
    assert "broken.cir" in message
    assert "rror" in message


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "nothing")
