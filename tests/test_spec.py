# Specification files: the locked files, and every refusal of a garbled one

import copy
import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from obeyspec import kit, spec
from obeyspec.spec import SpecError

WHERE = "pmu.toml"

REQUIRED_KEYS = [
    "name", "block", "kit", "vref", "limits", "supply", "temperature", "rows",
    "supply.min", "supply.nominal", "supply.max",
    "temperature.min", "temperature.nominal", "temperature.max",
    "rows.tc_ppm_per_c", "rows.spread_3sigma_pct", "rows.supply_current_ua",
    "rows.psrr_db", "rows.startup_us",
    "rows.tc_ppm_per_c.max", "rows.spread_3sigma_pct.max",
    "rows.supply_current_ua.max", "rows.supply_current_ua.vdd",
    "rows.supply_current_ua.temp",
    "rows.psrr_db.min", "rows.psrr_db.frequency_hz", "rows.psrr_db.output_capacitor",
    "rows.startup_us.max", "rows.startup_us.band_pct", "rows.startup_us.ramps",
    "stretch.noise_uvrms.max", "stretch.noise_uvrms.band_hz", "stretch.area_mm2.max",
]

TABLES = ["", "supply", "temperature", "rows",
          "rows.tc_ppm_per_c", "rows.spread_3sigma_pct", "rows.supply_current_ua",
          "rows.psrr_db", "rows.startup_us",
          "stretch", "stretch.noise_uvrms", "stretch.area_mm2"]

NUMBER_KEYS = ["vref", "supply.min", "supply.nominal", "supply.max",
               "temperature.min", "temperature.nominal", "temperature.max",
               "rows.tc_ppm_per_c.max", "rows.spread_3sigma_pct.max",
               "rows.supply_current_ua.max", "rows.supply_current_ua.vdd",
               "rows.supply_current_ua.temp", "rows.psrr_db.min",
               "rows.psrr_db.frequency_hz", "rows.startup_us.max",
               "rows.startup_us.band_pct", "stretch.noise_uvrms.max",
               "stretch.area_mm2.max"]

POSITIVE_KEYS = ["rows.tc_ppm_per_c.max", "rows.spread_3sigma_pct.max",
                 "rows.supply_current_ua.max", "rows.psrr_db.min",
                 "rows.psrr_db.frequency_hz", "rows.startup_us.max",
                 "rows.startup_us.band_pct", "stretch.noise_uvrms.max",
                 "stretch.area_mm2.max"]


# ---------------------------------------------------------------- helpers

@pytest.fixture(scope="module")
def pmu(repo_root):
    """The parsed pmu specification; edit deep copies of it only."""
    with open(repo_root / "specs" / "pmu.toml", "rb") as handle:
        return tomllib.load(handle)


def names(message, key):
    return re.search(rf"(?<![\w.]){re.escape(key)}(?![\w.])", message) is not None


def parent_of(data, key):
    *tables, last = key.split(".")
    for table in tables:
        data = data[table]
    return data, last


def edited(data, key, value):
    data = copy.deepcopy(data)
    table, last = parent_of(data, key)
    table[last] = value
    return data


def removed(data, key):
    data = copy.deepcopy(data)
    table, last = parent_of(data, key)
    del table[last]
    return data


def refused(data, key, where=WHERE):
    with pytest.raises(SpecError) as failure:
        spec.check(data, where)
    message = str(failure.value)
    assert message.startswith(f"{where}: "), message
    assert names(message, key), message
    return message


# ---------------------------------------------------------------- the locked files

def test_the_pmu_specification_loads(repo_root):
    pmu = spec.load(repo_root / "specs" / "pmu.toml")
    assert pmu.path == repo_root / "specs" / "pmu.toml"
    assert (pmu.name, pmu.kit, pmu.vref) == ("ref_pmu", "ihp-sg13g2", 0.6)
    assert pmu.block == "current-mode sub-bandgap reference"
    assert pmu.limits == "signoff/ref_pmu.limits.toml"
    assert (pmu.vdd_min, pmu.vdd_nominal, pmu.vdd_max) == (3.0, 3.3, 3.6)
    assert (pmu.temp_min, pmu.temp_nominal, pmu.temp_max) == (-40.0, 27.0, 125.0)
    assert (pmu.tc_ppm_per_c_max, pmu.spread_3sigma_pct_max) == (100.0, 3.0)
    assert (pmu.supply_current_ua_max, pmu.supply_current_vdd,
            pmu.supply_current_temp) == (15.0, 3.6, 125.0)
    assert (pmu.psrr_db_min, pmu.psrr_frequency_hz, pmu.psrr_output_capacitor) == \
        (45.0, 1000.0, False)
    assert (pmu.startup_us_max, pmu.startup_band_pct, pmu.startup_ramps) == \
        (100.0, 1.0, ("1u", "1m"))
    assert (pmu.noise_uvrms_max, pmu.noise_band_hz, pmu.area_mm2_max) == \
        (20.0, (0.1, 10.0), 0.02)


def test_the_sensor_specification_loads(repo_root):
    sensor = spec.load(repo_root / "specs" / "sensor.toml")
    assert sensor.name == "ref_sensor"
    assert sensor.limits == "signoff/ref_sensor.limits.toml"
    assert sensor.supply_current_ua_max == 6.0
    assert sensor.area_mm2_max is None
    assert (sensor.noise_uvrms_max, sensor.noise_band_hz) == (20.0, (0.1, 10.0))


def test_numbers_are_floats_and_the_spec_is_frozen(repo_root):
    pmu = spec.load(repo_root / "specs" / "pmu.toml")
    assert all(type(getattr(pmu, field)) is float
               for field in ("vref", "temp_min", "temp_max", "supply_current_ua_max",
                             "psrr_db_min", "psrr_frequency_hz"))
    with pytest.raises(dataclasses.FrozenInstanceError):
        pmu.vref = 0.7


def test_check_accepts_the_parsed_file_and_leaves_it_unchanged(pmu):
    before = copy.deepcopy(pmu)
    assert spec.check(pmu, WHERE).name == "ref_pmu"
    assert spec.check(pmu).path == Path("the specification")
    assert pmu == before


def test_the_message_of_a_missing_key_reads_as_documented(pmu):
    with pytest.raises(SpecError) as failure:
        spec.check(removed(pmu, "rows.psrr_db.min"), "specs/pmu.toml")
    assert str(failure.value) == "specs/pmu.toml: rows.psrr_db.min is missing"


# ---------------------------------------------------------------- missing and unknown keys

@pytest.mark.parametrize("key", REQUIRED_KEYS)
def test_a_missing_key_is_refused(pmu, key):
    assert "missing" in refused(removed(pmu, key), key)


@pytest.mark.parametrize("key, field", [("stretch.noise_uvrms", "noise_uvrms_max"),
                                        ("stretch.area_mm2", "area_mm2_max")])
def test_each_stretch_row_may_be_absent(pmu, key, field):
    loaded = spec.check(removed(pmu, key), WHERE)
    assert getattr(loaded, field) is None
    if field == "noise_uvrms_max":
        assert loaded.noise_band_hz is None


def moved_to_stretch(pmu):
    data = removed(pmu, "rows.startup_us")
    data["stretch"]["startup_us"] = copy.deepcopy(pmu["rows"]["startup_us"])
    return data


def test_the_start_up_row_may_stand_in_the_stretch_table_as_a_goal(pmu):
    bound = spec.check(pmu, WHERE)
    goal = spec.check(moved_to_stretch(pmu), WHERE)
    assert not bound.startup_stretch and goal.startup_stretch
    assert (goal.startup_us_max, goal.startup_band_pct, goal.startup_ramps) == \
        (bound.startup_us_max, bound.startup_band_pct, bound.startup_ramps)


def test_a_start_up_row_in_both_tables_is_refused(pmu):
    data = moved_to_stretch(pmu)
    data["rows"]["startup_us"] = copy.deepcopy(pmu["rows"]["startup_us"])
    assert "both rows and stretch" in refused(data, "startup_us")


@pytest.mark.parametrize("key, value", [("max", "50"), ("max", -1), ("band_pct", True),
                                        ("ramps", ["1u", "1x"])])
def test_a_garbled_start_up_goal_is_refused_and_named(pmu, key, value):
    data = moved_to_stretch(pmu)
    data["stretch"]["startup_us"][key] = value
    refused(data, f"stretch.startup_us.{key}" if key != "ramps" else "stretch.startup_us.ramps[1]")


@pytest.mark.parametrize("stretch", [None, {}])
def test_the_stretch_table_may_be_absent_or_empty(pmu, stretch):
    data = removed(pmu, "stretch") if stretch is None else edited(pmu, "stretch", stretch)
    loaded = spec.check(data, WHERE)
    assert (loaded.noise_uvrms_max, loaded.noise_band_hz, loaded.area_mm2_max) == \
        (None, None, None)


@pytest.mark.parametrize("table", TABLES)
def test_an_unknown_key_is_refused(pmu, table):
    key = f"{table}.colour" if table else "colour"
    assert "not a known key" in refused(edited(pmu, key, 1), key)


# ---------------------------------------------------------------- types

@pytest.mark.parametrize("key", NUMBER_KEYS)
def test_a_string_in_a_number_is_refused(pmu, key):
    refused(edited(pmu, key, "3.0"), key)


@pytest.mark.parametrize("key", NUMBER_KEYS)
def test_a_bool_in_a_number_is_refused(pmu, key):
    refused(edited(pmu, key, True), key)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_number_that_is_not_finite_is_refused(pmu, value):
    refused(edited(pmu, "vref", value), "vref")


@pytest.mark.parametrize("key", ["name", "block", "kit", "limits"])
@pytest.mark.parametrize("value", [1, True, ""])
def test_a_text_key_needs_a_string(pmu, key, value):
    refused(edited(pmu, key, value), key)


@pytest.mark.parametrize("key", ["supply", "temperature", "rows", "rows.psrr_db",
                                 "stretch", "stretch.area_mm2"])
def test_a_table_key_needs_a_table(pmu, key):
    refused(edited(pmu, key, 3.3), key)


def test_a_file_that_is_no_table_is_refused():
    with pytest.raises(SpecError, match=f"^{WHERE}: the file must be a table"):
        spec.check(["name"], WHERE)


@pytest.mark.parametrize("value", [0, 1, "false", None])
def test_the_output_capacitor_must_be_a_bool(pmu, value):
    refused(edited(pmu, "rows.psrr_db.output_capacitor", value),
            "rows.psrr_db.output_capacitor")


def test_the_output_capacitor_may_be_true(pmu):
    data = edited(pmu, "rows.psrr_db.output_capacitor", True)
    assert spec.check(data, WHERE).psrr_output_capacitor is True


# ---------------------------------------------------------------- supply and temperature

@pytest.mark.parametrize("table, key, value", [
    ("supply", "min", 3.3001), ("supply", "nominal", 3.6001),
    ("temperature", "min", 27.001), ("temperature", "nominal", 125.001),
])
def test_a_value_above_the_next_is_refused(pmu, table, key, value):
    message = refused(edited(pmu, f"{table}.{key}", value), f"{table}.{key}")
    assert "lies above" in message


@pytest.mark.parametrize("table, key, value", [
    ("supply", "nominal", 2.9999), ("supply", "max", 3.2999),
    ("temperature", "nominal", -40.001), ("temperature", "max", 26.999),
])
def test_a_value_below_the_one_before_is_refused(pmu, table, key, value):
    refused(edited(pmu, f"{table}.{key}", value), f"{table}.{key}")


@pytest.mark.parametrize("table, key, value", [
    ("supply", "min", 3.3), ("supply", "nominal", 3.6), ("supply", "max", 3.3),
    ("temperature", "min", 27), ("temperature", "nominal", 125),
    ("temperature", "max", 27),
])
def test_equal_neighbours_are_accepted(pmu, table, key, value):
    data = edited(pmu, f"{table}.{key}", value)
    # a lower maximum must keep the supply current row inside the range
    if key == "max":
        data = edited(data, f"rows.supply_current_ua.{'vdd' if table == 'supply' else 'temp'}",
                      value)
    spec.check(data, WHERE)


def test_a_range_in_order_is_accepted(pmu):
    data = edited(edited(pmu, "supply.min", 3.2999), "supply.max", 3.3001)
    data = edited(data, "rows.supply_current_ua.vdd", 3.3001)
    loaded = spec.check(data, WHERE)
    assert loaded.vdd_min < loaded.vdd_nominal < loaded.vdd_max


# ---------------------------------------------------------------- vref

@pytest.mark.parametrize("value", [0, -0.1, 3.0, 3.0001])
def test_a_vref_outside_zero_to_the_supply_minimum_is_refused(pmu, value):
    refused(edited(pmu, "vref", value), "vref")


@pytest.mark.parametrize("value", [1e-6, 2.9999])
def test_a_vref_inside_zero_to_the_supply_minimum_is_accepted(pmu, value):
    assert spec.check(edited(pmu, "vref", value), WHERE).vref == value


def test_vref_follows_the_supply_minimum(pmu):
    data = edited(edited(pmu, "supply.min", 0.6), "vref", 0.6)
    refused(data, "vref")


# ---------------------------------------------------------------- kit and name

def test_another_kit_is_refused(pmu):
    assert "nokit" in refused(edited(pmu, "kit", "nokit"), "kit")


def test_the_kit_is_checked_by_the_kit_module(pmu, monkeypatch):
    seen = []

    def refuse(name):
        seen.append(name)
        raise kit.KitError("refused here")

    monkeypatch.setattr(kit, "check_name", refuse)
    assert "refused here" in refused(copy.deepcopy(pmu), "kit")
    assert seen == ["ihp-sg13g2"]


@pytest.mark.parametrize("value", ["Ref_pmu", "1ref", "_ref", "ref-pmu", "ref pmu",
                                   "ref_pmu\n", "réf"])
def test_a_name_that_is_not_a_cell_name_is_refused(pmu, value):
    refused(edited(pmu, "name", value), "name")


@pytest.mark.parametrize("value", ["r", "ref_pmu2", "a_1_"])
def test_a_plain_cell_name_is_accepted(pmu, value):
    assert spec.check(edited(pmu, "name", value), WHERE).name == value


# ---------------------------------------------------------------- the supply current row

@pytest.mark.parametrize("key, value", [("vdd", 3.6001), ("vdd", 2.9999),
                                        ("temp", 125.001), ("temp", -40.001)])
def test_a_supply_current_point_outside_the_ranges_is_refused(pmu, key, value):
    key = f"rows.supply_current_ua.{key}"
    assert "outside" in refused(edited(pmu, key, value), key)


@pytest.mark.parametrize("key, value", [("vdd", 3.6), ("vdd", 3.0),
                                        ("temp", 125), ("temp", -40)])
def test_a_supply_current_point_at_the_ends_is_accepted(pmu, key, value):
    spec.check(edited(pmu, f"rows.supply_current_ua.{key}", value), WHERE)


def test_the_supply_current_point_follows_the_supply_range(pmu):
    data = edited(edited(pmu, "supply.max", 3.5), "supply.nominal", 3.3)
    refused(data, "rows.supply_current_ua.vdd")


# ---------------------------------------------------------------- ramps

@pytest.mark.parametrize("ramp", ["1", "1x", "u", "0u", "-1u", "1 u", "1us", "1U", 1, True])
def test_a_ramp_without_a_time_suffix_is_refused(pmu, ramp):
    refused(edited(pmu, "rows.startup_us.ramps", ["1u", ramp]), "rows.startup_us.ramps[1]")


@pytest.mark.parametrize("ramps", ["1u", [], {"a": "1u"}])
def test_the_ramps_must_be_a_list_of_times(pmu, ramps):
    refused(edited(pmu, "rows.startup_us.ramps", ramps), "rows.startup_us.ramps")


def test_ramps_with_each_suffix_are_accepted(pmu):
    ramps = ["10f", "2p", "5n", ".5u", "2.5m"]
    data = edited(pmu, "rows.startup_us.ramps", ramps)
    assert spec.check(data, WHERE).startup_ramps == tuple(ramps)


# ---------------------------------------------------------------- limits and band_pct

@pytest.mark.parametrize("key", POSITIVE_KEYS)
@pytest.mark.parametrize("value", [0, -1e-9])
def test_a_limit_that_is_not_positive_is_refused(pmu, key, value):
    assert "above 0" in refused(edited(pmu, key, value), key)


@pytest.mark.parametrize("key", POSITIVE_KEYS)
def test_a_small_positive_limit_is_accepted(pmu, key):
    spec.check(edited(pmu, key, 1e-9), WHERE)


# ---------------------------------------------------------------- the noise band

BAND = "stretch.noise_uvrms.band_hz"


@pytest.mark.parametrize("band", [[10, 10], [10.001, 10], [100, 0.1]])
def test_a_noise_band_whose_low_end_is_not_below_its_high_end_is_refused(pmu, band):
    assert "low end" in refused(edited(pmu, BAND, band), BAND)


@pytest.mark.parametrize("band", [[0.1, 10], [9.999, 10]])
def test_a_noise_band_in_order_is_accepted(pmu, band):
    assert spec.check(edited(pmu, BAND, band), WHERE).noise_band_hz == tuple(band)


@pytest.mark.parametrize("band", [[0.1], [0.1, 10, 100], 10, "0.1:10"])
def test_a_noise_band_must_hold_two_ends(pmu, band):
    refused(edited(pmu, BAND, band), BAND)


@pytest.mark.parametrize("band, key", [([0, 10], f"{BAND}[0]"),
                                       ([True, 10], f"{BAND}[0]"),
                                       ([0.1, "10"], f"{BAND}[1]")])
def test_a_noise_band_end_must_be_a_positive_number(pmu, band, key):
    refused(edited(pmu, BAND, band), key)


# ---------------------------------------------------------------- files

def test_a_copied_file_loads(repo_root, tmp_path):
    path = tmp_path / "copy.toml"
    path.write_bytes((repo_root / "specs" / "sensor.toml").read_bytes())
    assert spec.load(path).path == path
    assert spec.load(str(path)).name == "ref_sensor"


def test_a_garbled_file_is_refused(repo_root, tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text((repo_root / "specs" / "pmu.toml").read_text() + "\nvref = = 0.6\n")
    with pytest.raises(SpecError, match="not valid TOML") as failure:
        spec.load(path)
    assert str(failure.value).startswith(f"{path}: ")


def test_a_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"name = \"\xff\"\n")
    with pytest.raises(SpecError, match="not valid TOML") as failure:
        spec.load(path)
    assert str(failure.value).startswith(f"{path}: ")


def test_a_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError, match="no such file") as failure:
        spec.load(path)
    assert str(failure.value).startswith(f"{path}: ")


def test_a_folder_is_refused(tmp_path):
    with pytest.raises(SpecError) as failure:
        spec.load(tmp_path)
    assert str(failure.value).startswith(f"{tmp_path}: ")


def test_a_loaded_file_names_itself_and_the_key(repo_root, tmp_path):
    path = tmp_path / "unknown.toml"
    path.write_text((repo_root / "specs" / "pmu.toml").read_text()
                    .replace("[supply]", "[supply]\ntypical = 3.3"))
    with pytest.raises(SpecError) as failure:
        spec.load(path)
    assert str(failure.value) == f"{path}: supply.typical is not a known key"
