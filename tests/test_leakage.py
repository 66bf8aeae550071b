# The collector-substrate leakage of npn13G2, and the balancing devices on va

import math
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import pytest

from obeyspec import core, kit, leakage, ngspice, reference, spec

CELLS = ("ref_pmu", "ref_sensor")


def design_of(repo_root, cell):
    return tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())


@pytest.fixture(scope="module")
def model_text():
    return (kit.models_folder(kit.root()) / kit.HBT_MODELS).read_text(errors="replace")


@pytest.fixture(scope="module")
def corner_text():
    library = kit.hbt_library(kit.root()).read_text(errors="replace")
    return leakage.section_text(library, kit.hbt_section(kit.root(), "typ"))


# ---------------------------------------------------------------- the law

def test_the_law_by_hand():
    # ibcip scaled by (T/Tnom)^xii exp(-eais (1 - T/Tnom) / kT), and ibcnp with the power
    # 1/ncnp of the same, at 125 C from a Tnom of 27 C
    law = leakage.Leakage(ibcip=1e-15, ncip=1.0, ibcnp=2e-15, ncnp=2.0, eais=1.1, eans=1.0,
                          xii=3.0, xin=2.0, tnom=27.0)
    ratio = 398.15 / 300.15
    thermal = 8.617333262e-5 * 398.15
    ideal = 1e-15 * ratio ** 3.0 * math.exp(-1.1 * (1 - ratio) / thermal)
    other = 2e-15 * math.sqrt(ratio ** 2.0 * math.exp(-1.0 * (1 - ratio) / thermal))
    assert law.current(125.0) == pytest.approx(ideal + other, rel=1e-12)
    assert law.current(27.0) == pytest.approx(3e-15, rel=1e-12)


def test_the_kit_card_gives_85_pa_at_125_c(report):
    law = leakage.from_kit(kit.root(), "typ")
    report(f"one npn13G2 leaks {law.current(125.0) * 1e12:.1f} pA at 125 C, "
           f"{law.current(110.0) * 1e12:.1f} pA at 110 C and {law.current(100.0) * 1e12:.1f} pA "
           f"at 100 C")
    assert 70e-12 < law.current(125.0) < 100e-12


def test_the_law_against_a_single_device(tmp_path, repo_root, report):
    # one device diode-connected at the current of a Q1 device of pmu at 125 C, with a meter
    # in its substrate terminal
    design = design_of(repo_root, "ref_pmu")
    current = design["density"]["device_current_hot_a"]
    lines = ["* one npn13G2 at its in-circuit bias, 125 C"] + kit.corner_lines(kit.root(), "typ")
    lines += [".temp 125", f"Iforce 0 c {current:.4e}", "XQ c c 0 s npn13G2 Nx=1",
              "Vmeter s 0 0", ".control", "set num_threads=1", "op",
              "let leak = i(vmeter)", "echo \"leak = $&leak\"", "echo \"vc = $&v(c)\"",
              ".endc", ".end", ""]
    values = ngspice.run("\n".join(lines), tmp_path, name="leak.cir", expect=["leak", "vc"],
                         osdi=kit.osdi_files(kit.root()))
    law = leakage.from_kit(kit.root(), "typ").current(125.0)
    report(f"{current * 1e9:.1f} nA at 125 C, collector at {values['vc']:.3f} V: "
           f"{values['leak'] * 1e12:.2f} pA into the substrate simulated, "
           f"{law * 1e12:.2f} pA from the law")
    assert values["leak"] == pytest.approx(law, rel=0.1)


@pytest.mark.parametrize("nx", [1, core.BALANCING_NX])
def test_an_off_balancing_device_draws_the_law_from_va(tmp_path, repo_root, report, nx):
    # a balancing device as drawn, collector on va and base and emitter on vss, with va at
    # pmu's Vbe1 at 125 C: its collector draws the substrate junction's leakage, a few pA of
    # reverse and transport current into its base and emitter, and the solver's gmin of
    # 1 pS across each reverse-biased junction (0.6 pA each at 0.59 V)
    design = design_of(repo_root, "ref_pmu")
    lines = ["* one balancing device at 125 C"] + kit.corner_lines(kit.root(), "typ")
    lines += [".temp 125", f"Va va 0 {design['core']['vbe1_v']:.4f}",
              f"XQB va 0 0 0 npn13G2 Nx={nx} selft=0", ".control", "set num_threads=1", "op",
              "let drawn = -i(va)", "echo \"drawn = $&drawn\"", ".endc", ".end", ""]
    values = ngspice.run("\n".join(lines), tmp_path, name="off.cir", expect=["drawn"],
                         osdi=kit.osdi_files(kit.root()))
    law = leakage.from_kit(kit.root(), "typ", nx=nx).current(125.0)
    report(f"an off device of Nx={nx} at {design['core']['vbe1_v']:.3f} V, 125 C: "
           f"{values['drawn'] * 1e12:.2f} pA drawn from va, {law * 1e12:.2f} pA from the law")
    assert values["drawn"] == pytest.approx(law, rel=0.1)


def test_ten_emitters_scale_the_card_by_hand(model_text, corner_text):
    # the card gives ibcip = 2e-15 (Nx/4)^0.7 and ibcnp = 5e-15 Nx/4, so ten emitters carry
    # 10^0.7 and 10 times one emitter's, and every other term stays
    one = leakage.from_text(model_text, corner_text)
    ten = leakage.from_text(model_text, corner_text, nx=10)
    assert ten.ibcip == pytest.approx(one.ibcip * 10 ** 0.7, rel=1e-12)
    assert ten.ibcnp == pytest.approx(one.ibcnp * 10, rel=1e-12)
    for name in ("ncip", "ncnp", "eais", "eans", "xii", "xin", "tnom"):
        assert getattr(ten, name) == getattr(one, name)
    assert leakage.from_text(model_text, corner_text, nx=1) == one


@pytest.mark.parametrize("nx", [0, -1, 2.5, True, "10"])
def test_an_emitter_count_that_is_no_whole_number_is_refused(model_text, corner_text, nx):
    with pytest.raises(leakage.LeakageError, match="emitter count"):
        leakage.from_text(model_text, corner_text, nx=nx)


def test_an_emitter_count_for_a_card_without_nx_is_refused(model_text, corner_text):
    text = model_text.replace(".param Nx=1 dtemp=0", ".param dtemp=0", 1)
    with pytest.raises(leakage.LeakageError, match="no parameter Nx"):
        leakage.from_text(text, corner_text, nx=10)


# ---------------------------------------------------------------- the card's terms

def test_every_term_is_read_from_the_card(model_text, corner_text):
    law = leakage.from_text(model_text, corner_text)
    assert law.ibcip == pytest.approx(2e-15 * 0.25 ** 0.7)
    assert law.ibcnp == pytest.approx(5e-15 * 0.25)
    assert (law.ncip, law.ncnp, law.tnom) == (1.0, 1.5, 27.0)


@pytest.mark.parametrize("term, other", [("eais", "eaic"), ("eans", "eanc")])
def test_the_law_takes_the_substrate_junctions_own_activation_energy(model_text, corner_text,
                                                                     term, other):
    # the card gives 1.12 eV to both, so each is moved alone: the collector-base junction's
    # term leaves the law as it was, the substrate junction's moves it
    plain = leakage.from_text(model_text, corner_text).current(125.0)
    for name, moves in ((other, False), (term, True)):
        text = model_text.replace(f"+ {name} = 1.12", f"+ {name} = 1.00", 1)
        assert text != model_text, f"the card holds no line {name} = 1.12"
        moved = leakage.from_text(text, corner_text).current(125.0)
        assert (abs(moved / plain - 1) > 0.01) is moves, name


@pytest.mark.parametrize("term", leakage.TERMS)
def test_a_missing_term_is_named(model_text, corner_text, term):
    text = model_text.replace(f"+ {term} =", f"+ gone_{term} =", 1)
    assert text != model_text, f"the card holds no line for {term}"
    with pytest.raises(leakage.LeakageError, match=rf"\b{term}\b"):
        leakage.from_text(text, corner_text)


@pytest.mark.parametrize("value, term", [
    ("'2.00E-15*(Nx*0.25'", "ibcip"), ("'2.00E-15*(Nq*0.25)'", "ibcip"),
    ("'-2.00E-15'", "ibcip"), ("'2.00E-15*(Nx/0)'", "ibcip"), ("__import__", "ibcip")])
def test_a_garbled_term_is_named(model_text, corner_text, value, term):
    text = model_text.replace("+ ibcip = '2.00E-15*(Nx*0.25)**0.7'", f"+ ibcip = {value}", 1)
    assert text != model_text
    with pytest.raises(leakage.LeakageError, match=term):
        leakage.from_text(text, corner_text)


def test_a_card_without_the_device_is_refused(model_text, corner_text):
    with pytest.raises(leakage.LeakageError, match="nokit_npn"):
        leakage.from_text(model_text, corner_text, device="nokit_npn")


def test_the_device_file_holds_the_law_of_every_corner(repo_root):
    devices, _ = core.load_devices(repo_root / "tests" / "cases" / "npn13G2.toml")
    for corner, device in devices.items():
        law = leakage.from_kit(kit.root(), corner)
        wide = leakage.from_kit(kit.root(), corner, nx=core.BALANCING_NX)
        for name in leakage.TERMS:
            assert getattr(device.law, name) == pytest.approx(getattr(law, name), rel=1e-5)
            assert getattr(device.balancing_law, name) == pytest.approx(getattr(wide, name),
                                                                        rel=1e-5)


# ---------------------------------------------------------------- balancing

@pytest.mark.parametrize("cell", CELLS)
def test_the_balancing_devices_by_hand(repo_root, cell, tmp_path, report):
    # At 125 C each of Q2's 8M devices and each of Q1's M devices and the k balancing
    # devices on va take the leakage from their junction's current, so dVbe rises by
    # n VT (ln(I2 / (I2 - 8M leak)) - ln(I1 / (I1 - (M + k) leak))).
    design = design_of(repo_root, cell)
    values = design["core"]
    count, m, ratio = values["balancing_devices"], design["array"]["m"], design["array"]["ratio"]
    if design["density"]["choice"] == "characterised device":
        devices, _ = core.load_devices(repo_root / "tests" / "cases" / "npn13G2.toml")
    else:
        # the law fitted at the design's own density, as size ref fits it
        sizing = spec.load(repo_root / "specs" / f"{cell.removeprefix('ref_')}.toml")
        devices = reference.refit(kit.root(), design["density"]["fit_current_a"], sizing,
                                  tmp_path)
    typ = devices["typ"]
    sized = core.Core(values["r1_ohm"], values["r2_ohm"], values["r3_ohm"], m, ratio,
                      core.MATERIALS[design["resistors"]["material"]], balancing=count)
    plain = core.solve(sized, replace(typ, law=None, balancing_law=None), "typ", 125.0)
    leaky = core.solve(sized, typ, "typ", 125.0)
    leak, each = typ.leak(125.0), typ.balancing_leak(125.0)
    q1 = plain.i_p
    q2 = plain.i_branch - plain.vbe1 / sized.scaled("typ", 125.0, "r2")
    kelvins = 398.15
    step = typ.ideality(kelvins) * 8.617333262e-5 * kelvins
    hand = step * (math.log(q2 / (q2 - ratio * m * leak))
                   - math.log(q1 / (q1 - m * leak - count * each)))
    unbalanced = step * (math.log(q2 / (q2 - ratio * m * leak)) - math.log(q1 / (q1 - m * leak)))
    tool = leaky.dvbe - plain.dvbe
    report(f"{cell}: {count} balancing devices, {count * each * 1e9:.2f} nA at 125 C; dVbe "
           f"rises by {hand * 1e6:.1f} uV by hand and {tool * 1e6:.1f} uV in the tool, "
           f"{unbalanced * 1e6:.1f} uV by hand without them")
    assert tool == pytest.approx(hand, rel=0.1)
    assert abs(hand) < abs(unbalanced) or count == 0
    # the count is one of the steps: the devices that first reach j units of M's leakage
    steps = [math.ceil(j * m * leak / each - 1e-9) for j in range(ratio)]
    assert count in steps and steps[-1] == design["balancing"]["full_devices"]


@pytest.mark.parametrize("table, term", [("leakage", "eais"), ("leakage", "ibcip"),
                                         ("balancing_leakage", "ibcnp"),
                                         ("balancing_leakage", "nx")])
def test_a_device_file_without_a_leakage_term_is_refused(repo_root, tmp_path, table, term):
    text = (repo_root / "tests" / "cases" / "npn13G2.toml").read_text()
    lines = text.splitlines()
    start = lines.index(f"[corner.slow.{table}]")
    index = next(index for index in range(start, len(lines))
                 if lines[index].startswith(f"{term} = "))
    path = tmp_path / "npn13G2.toml"
    path.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")
    with pytest.raises(core.CoreError, match=term):
        core.load_devices(path)


def test_a_device_file_for_another_emitter_count_is_refused(repo_root, tmp_path):
    text = (repo_root / "tests" / "cases" / "npn13G2.toml").read_text()
    path = tmp_path / "npn13G2.toml"
    path.write_text(text.replace(f"nx = {core.BALANCING_NX}", "nx = 4", 1))
    with pytest.raises(core.CoreError, match="Nx = 4"):
        core.load_devices(path)


@pytest.mark.parametrize("cell", CELLS)
def test_the_leakage_that_the_drawn_count_cancels_by_hand(repo_root, cell, report):
    # a unit device leaks ibcip (T/Tnom)^xii exp(-eais (1 - T/Tnom) / kT) with the power
    # 1/ncip, and the same of ibcnp with xin, eans and ncnp, at the hottest temperature; a
    # balancing device of Nx emitters carries Nx^0.7 times the first and Nx times the second
    # (the card scales ibcip by (Nx/4)^0.7 and ibcnp by Nx/4)
    design = design_of(repo_root, cell)
    record = design["balancing"]
    terms = tomllib.loads((repo_root / "tests" / "cases" / "npn13G2.toml").read_text())
    law = terms["corner"]["typ"]["leakage"]
    kelvins = record["temp_c"] + 273.15
    ratio = kelvins / (law["tnom"] + 273.15)
    thermal = 8.617333262e-5 * kelvins
    ideal = law["ibcip"] * (ratio ** law["xii"]
                            * math.exp(-law["eais"] * (1 - ratio) / thermal)) ** (1 / law["ncip"])
    other = law["ibcnp"] * (ratio ** law["xin"]
                            * math.exp(-law["eans"] * (1 - ratio) / thermal)) ** (1 / law["ncnp"])
    nx = record["nx"]
    count, m, ratio_q = record["devices"], design["array"]["m"], design["array"]["ratio"]
    hand = count * (ideal * nx ** 0.7 + other * nx)
    report(f"{cell}: {count} devices of {nx} emitters cancel {hand * 1e9:.3f} nA by hand and "
           f"{record['cancelled_a'] * 1e9:.3f} nA in the tool at {record['temp_c']:g} C, of "
           f"Q2's extra {(ratio_q - 1) * m * (ideal + other) * 1e9:.3f} nA")
    assert count == design["core"]["balancing_devices"] and nx == core.BALANCING_NX
    assert record["cancelled_a"] == pytest.approx(hand, rel=1e-4)
    assert record["q2_excess_a"] == pytest.approx((ratio_q - 1) * m * (ideal + other), rel=1e-4)


def test_the_steps_of_balancing_by_hand(repo_root):
    # one unit of M leaks 25 x 84.75 pA = 2.119 nA at 125 C and a device of 10 emitters
    # 438.9 pA, so j units take ceil(j x 4.827) devices: 0, 5, 10, 15, 20, 25, 29, 34
    devices, _ = core.load_devices(repo_root / "tests" / "cases" / "npn13G2.toml")
    w = SimpleNamespace(spec=SimpleNamespace(temp_max=125.0), m=25, ratio=8, typ=devices["typ"])
    assert reference.balancing_steps(w) == [0, 5, 10, 15, 20, 25, 29, 34]


def test_a_balancing_device_without_leakage_is_refused(repo_root):
    devices, _ = core.load_devices(repo_root / "tests" / "cases" / "npn13G2.toml")
    typ = replace(devices["typ"], balancing_law=None)
    w = SimpleNamespace(spec=SimpleNamespace(temp_max=125.0), m=25, ratio=8, typ=typ)
    with pytest.raises(reference.SizingError, match="no leakage at 125 C"):
        reference.balancing_steps(w)
