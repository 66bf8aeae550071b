# vref(T) records: the sweep's temperatures, the balancing devices, the box TC and the table

import numpy as np
import pytest

from obeyspec import core, curves

DESIGN = {"bench": {"temp_min_c": -40, "temp_nominal_c": 27, "temp_max_c": 125,
                    "vdd_nominal_v": 3.3},
          "core": {"r1_ohm": 50e3, "r2_ohm": 410e3, "r3_ohm": 240e3, "balancing_devices": 15},
          "resistors": {"material": "rppd", "width_um": 1},
          "array": {"m": 25, "ratio": 8},
          "balancing": {"nx": 10, "full_devices": 34}}

NETLIST = """.subckt ref_pmu vdd vss vref vbp vbpp
XQ3[1] c3 va vss vss npn13G2 Nx=1
XQ3[0] c3 va vss vss npn13G2 Nx=1
XQB[1] va vss vss vss npn13G2 Nx=10 selft=0
XQB[0] va vss vss vss npn13G2 Nx=10 selft=0
XMPP vbpp vbpp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_the_sweeps_run_out_of_the_nominal_temperature_to_both_ends():
    legs = curves.legs(DESIGN, 1.0)
    assert legs == [("hot", 125, 1, 99), ("cold", -40, -1, 68)]
    assert len(curves.expected(DESIGN, 1.0)) == 2 * (99 + 68)


def test_a_coarse_step_still_ends_on_both_ends():
    # 98 C in 20 steps of 4.9 C and 67 C in 14 steps of 4.786 C, each at most 5 C
    (_, hot, hot_step, hot_points), (_, cold, cold_step, cold_points) = curves.legs(DESIGN, 5.0)
    assert (hot_points, cold_points) == (21, 15)
    assert 27 + hot_step * 20 == pytest.approx(125) and hot_step == pytest.approx(4.9)
    assert 27 + cold_step * 14 == pytest.approx(-40) and -5 <= cold_step < -4.7


@pytest.mark.parametrize("step", [0.0, -1.0, float("nan")])
def test_a_step_that_is_not_above_zero_is_refused(step):
    with pytest.raises(curves.CurvesError, match="step"):
        curves.legs(DESIGN, step)


def test_a_design_without_its_temperatures_is_refused():
    with pytest.raises(curves.CurvesError, match="temp_max_c"):
        curves.legs({"bench": {"temp_min_c": -40, "temp_nominal_c": 27}}, 1.0)


def test_the_curve_joins_both_sweeps_in_temperature_order():
    design = {"bench": {"temp_min_c": 25, "temp_nominal_c": 27, "temp_max_c": 29}}
    values = {"hot_0": 0.600, "hot_1": 0.601, "hot_2": 0.602, "cold_0": 0.600,
              "cold_1": 0.599, "cold_2": 0.598}
    values.update({f"{name}_idd_{index}": 1e-6 * index for name in ("hot", "cold")
                   for index in range(3)})
    temps, vref, _ = curves.curve(design, values)
    assert list(temps) == [25, 26, 27, 28, 29]
    assert list(vref) == [0.598, 0.599, 0.600, 0.601, 0.602]


def test_a_curve_missing_a_point_is_refused():
    design = {"bench": {"temp_min_c": 25, "temp_nominal_c": 27, "temp_max_c": 29}}
    with pytest.raises(KeyError):
        curves.curve(design, {"hot_0": 0.6})


def test_the_box_tc_by_hand():
    # 0.6 V at 27 C, 1.2 mV from top to bottom over 165 C: 1.2e-3 / (0.6 x 165) = 12.12 ppm/C
    temps = np.array([-40.0, 27.0, 125.0])
    for vref in (np.array([0.5994, 0.6, 0.6006]), np.array([0.6006, 0.6, 0.5994])):
        assert curves.box_tc(temps, vref, 27.0) == pytest.approx(1.2e-3 / (0.6 * 165) * 1e6)


@pytest.mark.parametrize("count, nx", [(0, 10), (1, 10), (3, 10), (3, 4)])
def test_the_balancing_devices_are_replaced_by_the_count_asked(count, nx):
    text = curves.with_balancing(NETLIST, count, nx)
    lines = [line for line in text.splitlines() if line.startswith("XQB[")]
    assert lines == [f"XQB[{index}] va vss vss vss npn13G2 Nx={nx} selft=0"
                     for index in range(count - 1, -1, -1)]
    assert text.count("XQ3[") == 2 and "XMPP" in text and text.rstrip().endswith(".ends")


def test_balancing_devices_go_beside_q3_where_none_are_drawn():
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XQB"))
    text = curves.with_balancing(bare, 2).splitlines()
    assert text[1].startswith("XQ3[1]")
    assert text[3] == "XQB[1] va vss vss vss npn13G2 Nx=10 selft=0"


def test_a_netlist_without_q3_or_a_negative_count_is_refused():
    with pytest.raises(curves.CurvesError, match="Q3"):
        curves.with_balancing(".subckt x a\n.ends\n", 1)
    with pytest.raises(curves.CurvesError, match="0 or more"):
        curves.with_balancing(NETLIST, -1)


def test_the_sized_core_and_the_counts_come_from_the_design():
    sized = curves.sized_core(DESIGN)
    assert (sized.r1, sized.r2, sized.m, sized.ratio, sized.balancing) == (50e3, 410e3, 25, 8,
                                                                           15)
    assert sized.material is core.MATERIALS["rppd"] and sized.width == pytest.approx(1e-6)
    assert curves.balancing_counts(DESIGN) == [0, 15, 34]


def test_a_design_without_the_full_count_is_refused():
    design = dict(DESIGN, balancing={"nx": 10})
    with pytest.raises(curves.CurvesError, match="full_devices"):
        curves.balancing_counts(design)


def test_a_design_without_its_core_is_refused():
    with pytest.raises(curves.CurvesError, match="core"):
        curves.sized_core({"resistors": {}, "array": {}})


def test_the_balancing_table_names_the_worst_corner_of_each_count():
    rows = [(0, "typ", 10.0, 9.0), (0, "slow", 30.0, 28.0), (0, "fast", 20.0, 19.0),
            (15, "typ", 8.0, 7.5), (15, "slow", 15.0, 16.0), (15, "fast", 17.0, 16.5)]
    text = curves.balancing_text("obeyspec balancing ref_pmu", {"ref_pmu": (15, rows)})
    assert text.splitlines()[0].startswith("<!-- written by obeyspec balancing ref_pmu")
    assert "| 0 | 10.0 | 9.0 | 30.0 | 28.0 | 20.0 | 19.0 | 30.0 |" in text
    assert "| 15 | 8.0 | 7.5 | 15.0 | 16.0 | 17.0 | 16.5 | 17.0 |" in text


def test_the_table_of_curves_starts_with_its_command(tmp_path):
    path = tmp_path / "curves.csv"
    curves.write_table(path, "obeyspec curves ref_pmu", [-40.0, 27.0],
                       {"typ_ngspice_v": [0.5991, 0.6], "typ_model_v": [0.5992, 0.6001]})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by obeyspec curves ref_pmu")
    assert lines[1:] == ["temp_c,typ_ngspice_v,typ_model_v", "-40,0.599100,0.599200",
                         "27,0.600000,0.600100"]


def test_a_missing_design_file_is_refused(tmp_path):
    with pytest.raises(curves.CurvesError, match="no such design"):
        curves.load_design(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[core\nr1_ohm = ")
    with pytest.raises(curves.CurvesError):
        curves.load_design(garbled)
