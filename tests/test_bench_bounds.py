# Bench bounds from the design file, for specifications far from pmu's

import re
import tomllib

import pytest

from obeyspec import benches

# Two specifications whose every bench figure differs from pmu's: vref below and above
# pmu's guard window, another supply range, temperature range, PSRR frequency, noise band,
# start-up band, start-up limit and fastest ramp.
OTHER_FIGURES = [
    ('min = 3.0', 'min = 3.1'), ('nominal = 3.3', 'nominal = 3.35'), ('max = 3.6', 'max = 3.5'),
    ('min = -40', 'min = -30'), ('nominal = 27', 'nominal = 25'), ('max = 125', 'max = 110'),
    ('supply_current_ua = { max = 15, vdd = 3.6, temp = 125 }',
     'supply_current_ua = { max = 12, vdd = 3.5, temp = 110 }'),
    ('psrr_db = { min = 45, frequency_hz = 1000,', 'psrr_db = { min = 50, frequency_hz = 2000,'),
    ('startup_us = { max = 100, band_pct = 1.0, ramps = ["1u", "1m"] }',
     'startup_us = { max = 80, band_pct = 0.8, ramps = ["2u", "1m"] }'),
    ('band_hz = [0.1, 10]', 'band_hz = [0.2, 20]')]
VREFS = {"ref_low": 0.45, "ref_high": 0.75}

# Template constants that equal a figure of pmu's by chance, each with what it is
CONSTANTS = {
    ("line", "/ 1000"): "the slope's microvolts to millivolts",
    ("tc", "vector(3)"): "three figures kept across the two sweeps",
    ("startup", "vector(3)"): "three figures kept across the transient",
    ("startup", "Rramp ramp_time 0 1k"): "a load on the source that reads back the ramp",
    ("startup", " * 100n} "): "the breakpoints of the hold's folds, one every 100 ns",
    ("startup", "Bhold vdd vbp I = v(vdd, vbp) * ({hold} * u(time - 1p) * 1e-2"):
        "the hold's 10 mS and its 28 folds of e, one every 100 ns",
    ("startup_cycle", "vector(4)"): "four figures kept across the transient",
    ("startup_cycle", "(operating[3] = 0)"): "the fourth of those figures",
    ("line", "if $up_text gt 1e-4"): "a sweep up of more than 0.1 mV, so that it has a step",
    ("line", "if $down_text lt -1e-4"): "a sweep down of more than 0.1 mV",
    ("startup_cycle", "Rfall fall_time 0 1k"): "a load on the source that reads back the fall",
    ("startup_cycle", "Rback back_time 0 1k"): "a load on the source that reads back the return",
}
for bench in ("startup", "startup_cycle"):
    CONSTANTS[(bench, f"let most = stop / {benches.STARTUP_POINTS}")] = \
        "the transient's longest step, a share of the run that sets its points"
    CONSTANTS[(bench, ".option method=gear reltol=1e-4 abstol=1e-14")] = \
        "the transient's method and tolerances"
# every bench that walks ends its sweep a thousandth of a step beyond the run's temperature,
# and knows the sweep's end from the temperature within a microdegree
WALKING = ("op", "psrr", "startup", "startup_cycle", "line", "noise", "loop")
CONSTANTS.update({(bench, "let beyond = $temp + step / 1000"):
                  "the walk's end, a thousandth of a step beyond the temperature"
                  for bench in WALKING})
CONSTANTS.update({(bench, "let reached = abs(walk_end - ($temp)) lt 1e-6"):
                  "the walk's end against the temperature, within a microdegree"
                  for bench in WALKING})
# the variables that each deck compares with the guard's bounds
VREF_NAMES = ("vref", "bottom", "top", "lowest", "highest")
HEADROOM_NAMES = ("headroom", "least", "end_headroom")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}
NUMBER = re.compile(r"(?<![\w.$&])([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])",
                    re.IGNORECASE)
COMPARISON = re.compile(r"\(?\b(\w+) (gt|lt|le|ge) ([-+.\deE]+)\)?")


@pytest.fixture(scope="module", params=sorted(VREFS))
def sized(request, tmp_path_factory, spec_copy, size_spec):
    """A design sized for one of the specifications, with its decks by bench."""
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    path = spec_copy(folder, f"{cell}.toml", [('name = "ref_pmu"', f'name = "{cell}"'),
                                               ("vref = 0.6", f"vref = {VREFS[cell]}")]
                     + OTHER_FIGURES)
    status, stdout, stderr = size_spec(folder / "out", path)
    assert status == 0, stderr
    design = tomllib.loads((folder / "out" / "design" / f"{cell}.toml").read_text())
    decks = {name: (folder / "out" / "benches" / cell / f"{name}.sp").read_text()
             for name in benches.BENCHES}
    return cell, design, decks, folder / "out"


def code_lines(text):
    """The lines of a deck that ngspice reads, its title and comments left out."""
    return [line for line in text.splitlines()[1:] if line.strip() and
            not line.lstrip().startswith("*")]


def numbers(line):
    values = []
    for digits, suffix in NUMBER.findall(line):
        values.append(float(digits) * SUFFIXES.get(suffix.lower(), 1.0))
    return values


def pmu_figures(repo_root):
    """Every figure of pmu's design that a deck could carry, by what it is."""
    design = tomllib.loads((repo_root / "design" / "ref_pmu.toml").read_text())
    bench = design["bench"]
    figures = {"vref": bench["vref_v"], "guard low": bench["vref_v"] * benches.GUARD[0],
               "guard high": bench["vref_v"] * benches.GUARD[1],
               "headroom": bench["headroom_v"], "vdd min": bench["vdd_min_v"],
               "vdd max": bench["vdd_max_v"], "temp min": bench["temp_min_c"],
               "temp nominal": bench["temp_nominal_c"],
               "temp after nominal": bench["temp_nominal_c"] + 1,
               "temp max": bench["temp_max_c"],
               "temp span": bench["temp_max_c"] - bench["temp_min_c"],
               "psrr frequency": bench["psrr_hz"], "noise low": bench["noise_band_hz"][0],
               "noise high": bench["noise_band_hz"][1], "band": bench["band_pct"] / 100,
               "window": benches.WINDOW_LIMITS * bench["startup_limit_s"],
               "start-up limit": bench["startup_limit_s"], "fall": bench["fall_s"]}
    figures.update({f"nodeset {key}": value for key, value in design["nodeset"].items()})
    return figures


def own_figures(design):
    bench = design["bench"]
    values = [bench["headroom_v"], bench["vref_v"] * benches.GUARD[0],
              bench["vref_v"] * benches.GUARD[1]] + list(design["nodeset"].values())
    return values


def same(a, b):
    return a == pytest.approx(b, rel=2e-3, abs=1e-12)


def test_every_guard_follows_vref(sized, report):
    cell, design, decks, _ = sized
    vref, headroom = design["bench"]["vref_v"], design["bench"]["headroom_v"]
    low, high = vref * benches.GUARD[0], vref * benches.GUARD[1]
    for name, text in decks.items():
        if name == "startup_sweep":
            continue
        found = {"low": 0, "high": 0, "headroom": 0}
        for line in code_lines(text):
            for variable, sense, value in COMPARISON.findall(line):
                value = float(value)
                if variable in VREF_NAMES:
                    bound = low if sense == "gt" else high
                    assert same(value, bound), f"{name}: {line.strip()} against {bound:.4g}"
                    found["low" if sense == "gt" else "high"] += 1
                elif variable in HEADROOM_NAMES:
                    assert same(value, headroom), f"{name}: {line.strip()} against {headroom}"
                    found["headroom"] += 1
        assert all(found.values()), f"{name} lacks a bound: {found}"
    report(f"{cell}: vref {vref:g} V, guard {low:.4g} to {high:.4g} V, vdd - vbpp above "
           f"{headroom:g} V in every deck")


def test_no_figure_of_pmu_appears_in_the_decks(repo_root, sized, report):
    cell, design, decks, _ = sized
    own = own_figures(design)
    forbidden = {what: value for what, value in pmu_figures(repo_root).items()
                 if not any(same(value, mine) for mine in own)}
    found = []
    for name, text in decks.items():
        for line in code_lines(text):
            if any(bench == name and piece in line for (bench, piece) in CONSTANTS):
                continue
            for value in numbers(line):
                found += [f"{name}: {what} {figure:g} in '{line.strip()}'"
                          for what, figure in forbidden.items() if same(value, figure)]
    report(f"{cell}: {len(forbidden)} figures of pmu looked for in {len(decks)} decks")
    assert not found, "\n".join(found)


def test_the_decks_carry_the_specification_figures(sized):
    cell, design, decks, _ = sized
    expected = {
        "op": ["let step = ($temp - 25) / 20", "dc temp 25 $&beyond $&step", "dc temp 25 26 1",
               "let reached = abs(walk_end - ($temp)) lt 1e-6"],
        "tc": ["dc temp 25 110 1", "dc temp 25 -30 -1", "(nominal * 140)"],
        "line": ["(3.5 - supply)", "(3.1 - supply)"],
        "psrr": ["ac lin 1 2000 2000"],
        "noise": ["dec 40 0.2 20"],
        "loop": ["at=2000"],
        "startup": ["let band = 0.008 * vop", "let stop = ramp + 0.00024"],
        "startup_cycle": [".param fall_at={ramp + 8e-05}",
                          ".param back_at={fall_at + 2e-06 + toff + ramp}",
                          "let band = 0.008 * vop", "let stop = back + 0.00024"]}
    for name, pieces in expected.items():
        for piece in pieces:
            assert piece in decks[name], f"{cell}'s {name} deck lacks {piece!r}"


@pytest.mark.parametrize("text, values", [
    ("ac lin 1 1k 1k", [1.0, 1e3, 1e3]), ("let x = v(xdut.vo1)[last] * 1e6", [1e6]),
    ("tran 1n $&stop 0 $&most", [1e-9, 0.0]), ("Rload a b 100meg", [1e8]),
    ("if (least gt 0.806) & (lowest gt -0.5)", [0.806, -0.5])])
def test_the_numbers_of_a_line(text, values):
    assert numbers(text) == pytest.approx(values)


def test_a_typed_in_figure_of_pmu_is_found(repo_root):
    # a guard of 0.5 V typed into the tc deck of the 0.45 V design, as the first template had
    figures = pmu_figures(repo_root)
    line = "if (headroom gt 0.7) & (bottom gt 0.5) & (top lt 0.525)"
    hits = [what for what, figure in figures.items() for value in numbers(line)
            if same(value, figure)]
    assert "guard low" in hits and "guard high" in hits


def test_the_tc_bench_gives_a_figure_outside_pmus_guard(sized, xschem_netlist, run_deck, report):
    # the first template's guard, 0.5 to 0.7 V, held back the figure of both designs
    cell, design, decks, root = sized
    netlist = xschem_netlist(root, cell)
    values = run_deck(netlist, decks["tc"], f"{cell}_tc", root / "runs", corner="typ", temp=25,
                      vdd=design["bench"]["vdd_min_v"], expect=["tc_ppm"])
    report(f"{cell} at typ, {design['bench']['vdd_min_v']:g} V: tc_ppm = {values['tc_ppm']:.1f} "
           f"(vref {design['core']['vref_v']:.4f} V at 25 C predicted)")
    assert 0 < values["tc_ppm"] < 100
