# The benches on test-only copies of the generated schematic

import re
import tomllib

import pytest

from obeyspec import kit, ngspice

PAIR = ("XMP1 d1 va tail tail", "XMP2 vo1 vb tail tail")
LIMIT_US = 100


@pytest.fixture(scope="module", params=["ref_pmu", "ref_sensor"])
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def netlist(repo_root, cell):
    path = repo_root / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make netlists first"
    text = path.read_text()
    for line in PAIR:
        assert line in text, f"the pair is not where the checks expect it ({line})"
    return text


@pytest.fixture(scope="module")
def offset_sigma(repo_root, cell):
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    return design["spread"]["offset_sigma_mv"] * 1e-3


def run_bench(repo_root, netlist_text, bench, name, temp=-40, vdd=3.0, params=""):
    """A bench deck as signoff would run it on the schematic, at typ, with a test-only netlist.
    The cell is the one that the netlist's subcircuit names."""
    cell = re.search(r"^\.subckt (ref_[a-z]+) ", netlist_text, re.M).group(1)
    name = f"{cell}_{name}"
    body = (repo_root / "benches" / cell / f"{bench}.sp").read_text().split("\n", 1)[1]
    lines = [f"* {name}"] + kit.corner_lines(kit.root(), "typ")
    lines += [f".temp {temp}", f".param vdd={vdd} {params}", netlist_text, body]
    folder = repo_root / "build" / "tests" / "startup_checks"
    return ngspice.run("\n".join(lines), folder, name=f"{name}.cir",
                       osdi=kit.osdi_files(kit.root()))


def with_offset(netlist_text, volts):
    """MP2's gate moved behind a source, so that vb reaches the pair shifted by volts."""
    text = netlist_text.replace(PAIR[1], "XMP2 vo1 vb_shifted tail tail")
    return text.replace("\n.ends", f"\nVOFFSET vb_shifted vb DC {volts:.6g}\n.ends", 1)


def swapped(netlist_text):
    text = netlist_text.replace(PAIR[0], "XMP1 d1 vb tail tail")
    return text.replace(PAIR[1], "XMP2 vo1 va tail tail")


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_a_3_sigma_offset_of_either_sign_still_starts_from_the_held_state(
        repo_root, netlist, offset_sigma, sign, report):
    volts = 3 * sign * offset_sigma
    values = run_bench(repo_root, with_offset(netlist, volts), "startup",
                       f"startup_offset_{'plus' if sign > 0 else 'minus'}",
                       params="ramp=1u hold=1")
    assert "settle_us" in values, f"no settle time with {volts * 1e3:+.3f} mV at the input"
    report(f"offset {volts * 1e3:+.3f} mV at MP2, -40 C, 3.0 V, held: settles in "
           f"{values['settle_us']:.1f} us")
    assert values["settle_us"] <= LIMIT_US


def test_exchanged_inputs_fail_the_start_up_bench(repo_root, netlist, report):
    values = run_bench(repo_root, swapped(netlist), "startup", "startup_swapped",
                       params="ramp=1u hold=1")
    settle = values.get("settle_us")
    report("inputs exchanged, -40 C, 3.0 V, held: "
           + ("no settle time" if settle is None else f"settles in {settle:.1f} us"))
    assert settle is None or settle > LIMIT_US


def test_exchanged_inputs_keep_the_operating_point(repo_root, netlist, report):
    # the same equilibrium holds with either sense, which is why only the transient can tell
    values = run_bench(repo_root, swapped(netlist), "op", "op_swapped", temp=27, vdd=3.3)
    plain = run_bench(repo_root, netlist, "op", "op_plain", temp=27, vdd=3.3)
    report(f"op at typ, 27 C, 3.3 V: vref {values.get('vref')} V with the inputs exchanged, "
           f"{plain['vref']} V as drawn")
    assert "vref" in values
    assert abs(values["vref"] - plain["vref"]) < 0.01 * plain["vref"]


def test_the_op_bench_prints_no_figure_without_q1(repo_root, netlist, report):
    # with Q1's devices gone va has no diode, so the guard must hold every figure back
    cut = "\n".join(line for line in netlist.split("\n") if not line.startswith("XQ1["))
    assert cut.count("\n") < netlist.count("\n"), "the netlist holds no XQ1 devices"
    for temp in (27, -40):
        values = run_bench(repo_root, cut, "op", f"op_without_q1_{temp}", temp=temp, vdd=3.3)
        report(f"op without Q1 at {temp} C: figures {sorted(values)}")
        assert values == {}
