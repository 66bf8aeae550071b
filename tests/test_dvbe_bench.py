# The dVbe bench of hbt_array, run in ngspice against a stub cell of two voltage sources

import math
import re
import shutil
import subprocess

import pytest

from obeyspec import bandgap

VA = 0.7  # the Q1 unit's node in the stub, inside the guard
TOLERANCE = 0.002  # percent
TIMEOUT = 60  # seconds for one ngspice run


def vt_ln8(celsius):
    """VT ln 8 in volts at a temperature in degrees Celsius."""
    return float(bandgap.dvbe_ideal(celsius))


# ---------------------------------------------------------------- helpers

FIGURE = re.compile(r"dvbe_err_pct = ([0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?)")


def parse_dvbe_err_pct(text):
    """The figure of a `dvbe_err_pct = N` line, or None when the text has no such line.

    Raises ValueError on a garbled line (no number, nan, inf, a negative or trailing words)
    and on more than one such line.
    """
    lines = [line.strip() for line in text.splitlines()
             if line.strip().startswith("dvbe_err_pct")]
    if not lines:
        return None
    if len(lines) > 1:
        raise ValueError(f"more than one dvbe_err_pct line: {lines}")
    match = FIGURE.fullmatch(lines[0])
    if not match:
        raise ValueError(f"garbled dvbe_err_pct line: {lines[0]!r}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ValueError(f"dvbe_err_pct is not a finite number: {lines[0]!r}")
    return value


def write_deck(repo_root, folder, va=None, vq2=None, celsius=27, stub=True):
    """Copy the bench into folder, with a stub hbt_array (va at va, vq2 at vq2) and .temp."""
    lines = (repo_root / "benches" / "hbt_array" / "dvbe.sp").read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    assert lines and lines[-1].strip().lower() == ".end", \
        f"the bench does not end with .end: {lines[-1:]!r}"
    lines.pop()
    if stub:
        lines += [".subckt hbt_array va vq2 vss",
                  f"Vstub_a va vss DC {va!r}",
                  f"Vstub_q2 vq2 vss DC {vq2!r}",
                  ".ends hbt_array"]
    lines += [f".temp {celsius}", ".end"]
    deck = folder / "dvbe.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the dVbe bench tests need it")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {deck} within {TIMEOUT} s")
    return result, result.stdout + result.stderr


@pytest.fixture
def bench(repo_root, tmp_path):
    def run(va=None, vq2=None, celsius=27, stub=True):
        return run_ngspice(write_deck(repo_root, tmp_path, va, vq2, celsius, stub))
    return run


# ---------------------------------------------------------------- hand values

def test_hand_values():
    at_27 = vt_ln8(27) * 1e3
    at_125 = vt_ln8(125) * 1e3
    assert abs(at_27 - 53.76) < 0.05  # the quoted figure
    assert abs(at_27 - 53.7849) < 0.001
    assert abs(at_125 - 71.346) < 0.001
    # the ratio of the two is the ratio of the absolute temperatures
    assert math.isclose(at_27 / at_125, 300.15 / 398.15, rel_tol=1e-12)


# ---------------------------------------------------------------- the figure

HOT_WITH_COLD_DV = abs(vt_ln8(27) / vt_ln8(125) - 1) * 100  # = 98 / 398.15 = 24.61 %

FIGURE_CASES = [
    pytest.param(27, vt_ln8(27), 0.0, id="27C-exact"),
    pytest.param(27, 1.05 * vt_ln8(27), 5.0, id="27C-plus-5pct"),
    pytest.param(27, 0.95 * vt_ln8(27), 5.0, id="27C-minus-5pct"),
    pytest.param(125, vt_ln8(125), 0.0, id="125C-exact"),
    pytest.param(125, vt_ln8(27), HOT_WITH_COLD_DV, id="125C-with-27C-dvbe"),
]


def test_hot_with_cold_dvbe_by_hand():
    assert HOT_WITH_COLD_DV == pytest.approx(100 * 98 / 398.15, abs=1e-9)
    assert abs(HOT_WITH_COLD_DV - 24.6) < 0.05


@pytest.mark.parametrize("celsius, dv, expected", FIGURE_CASES)
def test_dvbe_err_pct(celsius, dv, expected, bench, report):
    result, output = bench(va=VA, vq2=VA - dv, celsius=celsius)
    assert result.returncode == 0, output
    assert f"TEMP = {celsius}." in output, "ngspice did not run at the asked temperature"
    figure = parse_dvbe_err_pct(output)
    report(f"T = {celsius} C, dVbe = {dv * 1e3:.4f} mV: dvbe_err_pct = {figure} "
           f"(hand {expected:.4f})")
    assert figure is not None, output
    assert abs(figure - expected) < TOLERANCE


# ---------------------------------------------------------------- the guard

# each case has at most one node outside 0.2 to 1.0 V, so each test sees one comparison
GUARD_CASES = [
    pytest.param(0.21, 0.23, True, id="va-0.21-inside"),
    pytest.param(0.99, 0.97, True, id="va-0.99-inside"),
    pytest.param(0.23, 0.21, True, id="vq2-0.21-inside"),
    pytest.param(0.97, 0.99, True, id="vq2-0.99-inside"),
    pytest.param(0.19, 0.21, False, id="va-0.19-outside"),
    pytest.param(1.01, 0.99, False, id="va-1.01-outside"),
    pytest.param(0.21, 0.19, False, id="vq2-0.19-outside"),
    pytest.param(0.99, 1.01, False, id="vq2-1.01-outside"),
]


@pytest.mark.parametrize("va, vq2, prints", GUARD_CASES)
def test_guard(va, vq2, prints, bench, report):
    result, output = bench(va=va, vq2=vq2)
    assert result.returncode == 0, output
    assert "dvbe: units at" in output, f"the bench did not reach its figure:\n{output}"
    figure = parse_dvbe_err_pct(output)
    report(f"va = {va} V, vq2 = {vq2} V: dvbe_err_pct = {figure}")
    if prints:
        expected = abs((va - vq2) / vt_ln8(27) - 1) * 100
        assert figure is not None, output
        assert figure == pytest.approx(expected, rel=1e-5)
    else:
        assert figure is None, output
        assert "dvbe_err_pct" not in output


def test_no_cell_prints_no_figure(bench, report):
    result, output = bench(stub=False)
    figure = parse_dvbe_err_pct(output)
    report(f"no hbt_array: ngspice exit {result.returncode}, dvbe_err_pct = {figure}")
    assert figure is None, output
    assert "dvbe_err_pct" not in output
    assert result.returncode != 0 or "error" in output.lower(), output


# ---------------------------------------------------------------- the parsing helper

@pytest.mark.parametrize("text, value", [
    ("dvbe_err_pct = 0.000555638", 0.000555638),
    ("dvbe: units at 0.7 V\ndvbe_err_pct = 5\n", 5.0),
    ("  dvbe_err_pct = 4.99999e+00  ", 4.99999),
    ("dvbe_err_pct = 24.6138", 24.6138),
    ("dvbe: a unit is outside 0.2 to 1.0 V, so no figure is printed", None),
    ("", None),
], ids=["small", "after-echo", "exponent", "hot", "guard-message", "empty"])
def test_parser_reads_good_text(text, value):
    assert parse_dvbe_err_pct(text) == value


@pytest.mark.parametrize("text", [
    "dvbe_err_pct = nan",
    "dvbe_err_pct = -nan",
    "dvbe_err_pct = inf",
    "dvbe_err_pct = ",
    "dvbe_err_pct =",
    "dvbe_err_pct",
    "dvbe_err_pct = abc",
    "dvbe_err_pct = 5.0.1",
    "dvbe_err_pct = 5 %",
    "dvbe_err_pct = -5",
    "dvbe_err_pct = 1e",
    "dvbe_err_pct: 5",
    "dvbe_err_pct = 5\ndvbe_err_pct = 6",
], ids=["nan", "minus-nan", "inf", "blank", "bare-equals", "name-only", "word",
        "two-points", "unit", "negative", "half-exponent", "colon", "two-lines"])
def test_parser_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        parse_dvbe_err_pct(text)
