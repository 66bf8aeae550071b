# The current budget of obeyspec size ref, and its choices over corners

import shutil
import tomllib

import pytest

from obeyspec import array, core, reference, spec, startup, views

PMU = "specs/pmu.toml"
SENSOR = "specs/sensor.toml"
DEVICE_DATA = "tests/cases/npn13G2.toml"


def load_design(repo_root, cell):
    path = repo_root / "design" / f"{cell}.toml"
    assert path.is_file(), f"{path} is missing; run obeyspec size ref first"
    return tomllib.loads(path.read_text())


# ---------------------------------------------------------------- the budget by hand

def hand_i_p(design, target):
    """I_P at typ, 27 C for a supply target at fast, 3.6 V, 125 C, by hand. At fast every rppd
    segment is 234/260 of typical. The branch current is the zero-TC current over the
    resistors, so at 125 C it falls by rppd's TC, and the Q3 copy is PTAT over them."""
    budget, core_values = design["budget"], design["core"]
    sheet = 260 / 234
    warm = 1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2
    branch_per_i_p = core_values["i_branch_a"] / core_values["i_p_a"]
    copies = 3 + budget["tail_copy"] + budget["second_copy"]
    q3_per_i_p = 2 * 3 / design["array"]["m"] * (125 + 273.15) / (27 + 273.15)
    return (target - budget["threshold_a"]) / ((copies * branch_per_i_p + q3_per_i_p)
                                                * sheet / warm)


def test_the_sensor_budget_by_hand(repo_root, report):
    # 90 % of the sensor's 6 uA is 5.4 uA at fast, 3.6 V, 125 C
    design = load_design(repo_root, "ref_sensor")
    target = 0.9 * 6e-6
    assert design["budget"]["target_a"] == pytest.approx(target, rel=1e-9)
    i_p = hand_i_p(design, target)
    report(f"I_P {i_p * 1e9:.0f} nA by hand, {design['core']['i_p_a'] * 1e9:.0f} nA from the "
           f"tool, threshold {design['budget']['threshold_a'] * 1e9:.1f} nA")
    assert i_p == pytest.approx(design["core"]["i_p_a"], rel=0.05)
    assert design["budget"]["fast_row_a"] == pytest.approx(target, rel=0.02)


def test_the_budget_follows_the_supply_row(repo_root):
    pmu, sensor = load_design(repo_root, "ref_pmu"), load_design(repo_root, "ref_sensor")
    assert pmu["budget"]["target_a"] == pytest.approx(13.5e-6, rel=1e-9)
    assert sensor["budget"]["target_a"] == pytest.approx(5.4e-6, rel=1e-9)
    assert sensor["core"]["i_p_a"] < 0.6 * pmu["core"]["i_p_a"]
    for design in (pmu, sensor):
        assert design["budget"]["fast_row_a"] <= design["budget"]["target_a"] * 1.02


# ---------------------------------------------------------------- just past the limit

@pytest.fixture(scope="module")
def pmu_inputs(repo_root):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(repo_root)
        sizing = spec.load(PMU)
        devices, _ = core.load_devices(DEVICE_DATA)
    return sizing, devices


def least_supply(sizing, devices, side, k, copies):
    """The supply at fast and the row's condition with the least Q1 current, as the budget
    works it out."""
    material = core.MATERIALS["rppd"]
    least = reference.DEVICE_CURRENT_LEAST * side ** 2
    typ, fast = devices["typ"], devices["fast"]
    sized = reference.core_at(sizing, least, side, k, typ, 8, material)
    nominal = core.solve(sized, typ, "typ", sizing.temp_nominal)
    state = core.solve(sized, fast, "fast", sizing.supply_current_temp)
    threshold = (startup.THRESHOLD_SHARE * startup.SENSE_GAIN * reference.Q3_DEVICES
                 * nominal.device_current)
    return sum(reference.supply_parts(state, copies, threshold).values())


@pytest.mark.parametrize("factor, refused", [(0.99, True), (1.01, False)])
def test_a_supply_row_just_past_the_least_circuit(pmu_inputs, factor, refused):
    sizing, devices = pmu_inputs
    side, k, copies = 5, 8.3, (1.0, 1.0)
    limit = least_supply(sizing, devices, side, k, copies) / reference.SUPPLY_SHARE * factor
    edited = spec.Spec(**{**sizing.__dict__, "supply_current_ua_max": limit * 1e6})
    goals = reference.targets(edited)
    call = (lambda: reference.budget(edited, goals, devices, side, k, copies, 8,
                                     core.MATERIALS["rppd"], 1.0))
    if refused:
        with pytest.raises(reference.SizingError, match="rows.supply_current_ua.max"):
            call()
    else:
        assert call() > reference.DEVICE_CURRENT_LEAST * side ** 2


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("replacements, key", [
    ([("supply_current_ua = { max = 15,", "supply_current_ua = { max = 0.5,")],
     "rows.supply_current_ua.max"),
    ([("vref = 0.6", "vref = 1.2")], "vref"),
], ids=["supply", "vref"])
def test_a_specification_out_of_reach_is_named_and_nothing_is_written(
        tmp_path, replacements, key, files_under, spec_copy, size_spec):
    path = spec_copy(tmp_path, "edited.toml", replacements)
    out = tmp_path / "out"
    status, stdout, stderr = size_spec(out, path)
    assert status == 2, stdout
    assert key in stderr, stderr
    assert files_under(out) == []


# ---------------------------------------------------------------- another specification

@pytest.fixture(scope="module")
def third(tmp_path_factory, spec_copy, size_spec):
    folder = tmp_path_factory.mktemp("third")
    path = spec_copy(folder, "third.toml", [
        ('name = "ref_pmu"', 'name = "ref_third"'), ("vref = 0.6", "vref = 0.55"),
        ("supply_current_ua = { max = 15,", "supply_current_ua = { max = 9,")])
    status, stdout, stderr = size_spec(folder / "out", path)
    assert status == 0, stderr
    return tomllib.loads((folder / "out" / "design" / "ref_third.toml").read_text())


def test_a_third_specification_holds_its_own_supply_and_vref(third, report):
    report(f"0.55 V, 9 uA: I_P {third['core']['i_p_a'] * 1e9:.0f} nA, vref "
           f"{third['core']['vref_v']:.5f} V, supply {third['budget']['fast_row_a'] * 1e6:.2f} uA")
    assert third["budget"]["fast_row_a"] < 9e-6
    assert third["core"]["vref_v"] == pytest.approx(0.55, rel=0.005)


def test_a_third_specification_scales_i_p_by_its_budget(repo_root, third, report):
    pmu = load_design(repo_root, "ref_pmu")
    expected = hand_i_p(third, 0.9 * 9e-6) / hand_i_p(pmu, 0.9 * 15e-6)
    measured = third["core"]["i_p_a"] / pmu["core"]["i_p_a"]
    report(f"I_P ratio {measured:.3f}, {expected:.3f} from the two budgets by hand")
    assert measured == pytest.approx(expected, rel=0.05)


# ---------------------------------------------------------------- worst, least, greatest

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_picks_the_greatest_and_the_least_in_any_order(values):
    assert reference.worst(values, float) == 3.0
    assert reference.worst(values, float, min) == 1.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 2.0]])
def test_worst_refuses_no_values_or_a_figure_that_is_no_number(values):
    with pytest.raises(reference.SizingError):
        reference.worst(values, float)


def candidate(margin, gain, tail, second, branch=1e-6):
    return reference.Design("x", "x", values={
        "compensation": {"least_model_margin_deg": margin, "least_model_gain_db": gain},
        "budget": {"i_branch_a": branch, "tail_copy": tail, "second_copy": second}})


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_copies_with_the_most_gain_that_keep_the_margin(order):
    designs = [candidate(70, 40, 0.5, 0.5), candidate(68, 42, 1.0, 1.0),
               candidate(60, 45, 1.0, 0.5)]
    chosen = reference.choose_copies([designs[index] for index in order], 67)
    assert chosen is designs[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_within_the_tie_the_copies_of_less_current(order):
    designs = [candidate(68, 42.0, 1.0, 1.0), candidate(68, 41.8, 0.5, 1.0)]
    assert reference.choose_copies([designs[index] for index in order], 67) is designs[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_without_the_margin_the_largest_least_margin(order):
    designs = [candidate(60, 45, 1.0, 1.0), candidate(64, 40, 0.5, 0.5)]
    assert reference.choose_copies([designs[index] for index in order], 67) is designs[1]


# ---------------------------------------------------------------- one design, its own files

def design_of(repo_root, cell):
    data = load_design(repo_root, cell)
    record = data.pop("misses")
    return reference.Design(cell, f"obeyspec size ref --spec specs/{cell}.toml --ratio 8",
                            values=data, misses=record["list"],
                            stretch_misses=record["stretch"])


def copy_views(repo_root, root, cell):
    for name in ("design", "xschem", "layout", "benches"):
        for path in (repo_root / name).rglob("*"):
            relative = path.relative_to(repo_root)
            if path.is_file() and (cell in relative.parts or cell + ".toml" == path.name
                                   or "hbt_array" in relative.parts):
                (root / relative).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(path, root / relative)


def snapshot(root, word):
    return {str(path.relative_to(root)): path.read_bytes() for path in root.rglob("*")
            if path.is_file() and word in str(path.relative_to(root))}


def test_writing_the_sensor_changes_no_file_of_the_pmu(repo_root, tmp_path):
    copy_views(repo_root, tmp_path, "ref_pmu")
    before = snapshot(tmp_path, "ref_pmu")
    arrays = snapshot(tmp_path, "hbt_array")
    assert before and arrays
    views.write(design_of(repo_root, "ref_sensor"), tmp_path, "obeyspec size ref")
    assert snapshot(tmp_path, "ref_pmu") == before
    assert snapshot(tmp_path, "hbt_array") == arrays


def test_an_array_of_another_side_in_use_is_refused(repo_root, tmp_path, files_under):
    # ref_pmu as if it had been sized at side 4, with its array written at that side
    copy_views(repo_root, tmp_path, "ref_pmu")
    path = tmp_path / "design" / "ref_pmu.toml"
    path.write_text(path.read_text().replace("[array]\nside = 5", "[array]\nside = 4"))
    array.generate(4, root=tmp_path)
    before = {name: (tmp_path / name).read_bytes() for name in files_under(tmp_path)}
    with pytest.raises(reference.SizingError, match="ref_pmu"):
        views.write(design_of(repo_root, "ref_sensor"), tmp_path, "obeyspec size ref")
    assert {name: (tmp_path / name).read_bytes() for name in files_under(tmp_path)} == before

