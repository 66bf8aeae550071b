# LU.b reach check

import json
import math
import subprocess
from pathlib import Path

import pytest
from test_res_row_layout import klayout_python

REPO_ROOT = Path(__file__).resolve().parent.parent
SCRIPT = REPO_ROOT / "layout" / "rule_lub.py"
ACTIV, PSD, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21)
# a substrate tie of 1 um square at the origin, in nm
TIE = [(ACTIV, (0, 0, 1000, 1000)), (PSD, (-100, -100, 1100, 1100))]

BUILD = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in spec["cells"].items():
    cell = layout.create_cell(name)
    for layer, points in shapes:
        polygon = db.Polygon([db.Point(x, y) for x, y in points])
        cell.shapes(layout.layer(*layer)).insert(polygon)
for parent, child, x, y in spec["places"]:
    layout.cell(parent).insert(db.CellInstArray(layout.cell(child).cell_index(), db.Trans(x, y)))
layout.write(sys.argv[1])
"""


def box(left, bottom, right, top):
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def build_gds(path, shapes, cells=None, places=()):
    """Write a layout of a cell, top, from (layer, box or point list) pairs in nm; cells adds
    further cells and places puts them as (parent, child, x, y)."""
    def polygons(pairs):
        return [[list(layer), box(*form) if len(form) == 4 and
                 isinstance(form[0], int) else [list(point) for point in form]]
                for layer, form in pairs]
    spec = {"cells": {"top": polygons(shapes)}, "places": [list(place) for place in places]}
    for name, pairs in (cells or {}).items():
        spec["cells"][name] = polygons(pairs)
    completed = subprocess.run([klayout_python(), "-c", BUILD, str(path), json.dumps(spec)],
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    return path


def run_check(*arguments):
    return subprocess.run([klayout_python(), str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


def farthest(stdout):
    line = next(line for line in stdout.splitlines() if "farthest part" in line)
    return float(line.split("farthest part ")[1].split()[0])


def n_area(left, bottom, right, top):
    return (ACTIV, (left, bottom, right, top))


# ---------------------------------------------------------------- the reach

@pytest.mark.parametrize("far_edge, passes", [(20990, True), (21010, False)])
def test_an_n_area_along_an_axis_just_inside_and_just_past_the_reach(tmp_path, far_edge, passes,
                                                                     report):
    gds = build_gds(tmp_path / "in.gds", TIE + [n_area(2000, 0, far_edge, 1000)])
    completed = run_check(gds)
    report(completed.stdout.strip().splitlines()[0])
    assert completed.returncode == (0 if passes else 1), completed.stderr
    assert farthest(completed.stdout) == pytest.approx((far_edge - 1000) / 1000, abs=0.011)
    assert ("PASS" in completed.stdout) == passes


@pytest.mark.parametrize("distance, passes", [(19.98, True), (20.02, False)])
def test_an_n_area_off_a_corner_just_inside_and_just_past_the_reach(tmp_path, distance, passes):
    # the area's far corner lies at 30 degrees from the tie's corner, between the
    # circle's corners
    far_x = 1000 + round(distance * 1000 * math.cos(math.radians(30)))
    far_y = 1000 + round(distance * 1000 * math.sin(math.radians(30)))
    gds = build_gds(tmp_path / "in.gds", TIE + [n_area(far_x - 500, far_y - 300, far_x, far_y)])
    completed = run_check(gds)
    assert completed.returncode == (0 if passes else 1), completed.stdout + completed.stderr
    assert farthest(completed.stdout) == pytest.approx(distance, abs=0.011)


@pytest.mark.parametrize("hole, passes", [(39960, True), (40040, False)])
def test_the_middle_of_an_n_area_inside_a_ring_of_ties(tmp_path, hole, passes):
    # a ring 1 um wide about a square hole; the N+ area fills the hole 1 um from the ring
    outer = hole + 2000
    ring = [(-1000, -1000), (outer - 1000, -1000), (outer - 1000, outer - 1000),
            (-1000, outer - 1000), (-1000, -1000), (0, 0), (0, hole), (hole, hole),
            (hole, 0), (0, 0)]
    shapes = [(ACTIV, ring), (PSD, box(-1100, -1100, outer - 900, 0)),
              (PSD, box(-1100, hole, outer - 900, outer - 900)),
              (PSD, box(-1100, 0, 0, hole)), (PSD, box(hole, 0, outer - 900, hole)),
              n_area(1000, 1000, hole - 1000, hole - 1000)]
    completed = run_check(build_gds(tmp_path / "in.gds", shapes))
    assert completed.returncode == (0 if passes else 1), completed.stdout + completed.stderr
    assert farthest(completed.stdout) == pytest.approx(hole / 2000, abs=0.011)
    if not passes:
        assert "beyond reach" in completed.stdout


# ---------------------------------------------------------------- what counts

def test_a_p_area_in_a_well_is_no_substrate_tie(tmp_path):
    shapes = TIE + [(NWELL, (-1000, -1000, 2000, 2000)), n_area(3000, 0, 4000, 1000)]
    completed = run_check(build_gds(tmp_path / "in.gds", shapes))
    assert completed.returncode == 1
    assert "0 substrate ties" in completed.stdout and "farthest part inf" in completed.stdout


def test_a_tie_in_a_pwell_block_counts_for_nothing(tmp_path):
    shapes = TIE + [(PWELL_BLOCK, (-1000, -1000, 2000, 2000)), n_area(3000, 0, 4000, 1000)]
    assert run_check(build_gds(tmp_path / "in.gds", shapes)).returncode == 1


def test_an_n_area_in_a_well_is_not_measured(tmp_path):
    far = n_area(100000, 0, 101000, 1000)
    shapes = TIE + [n_area(2000, 0, 3000, 1000), far, (NWELL, (99000, -1000, 102000, 2000))]
    completed = run_check(build_gds(tmp_path / "in.gds", shapes))
    assert completed.returncode == 0, completed.stdout
    assert "1 N+ areas" in completed.stdout


@pytest.mark.parametrize("placed, passes", [(True, True), (False, False)])
def test_the_ties_of_a_placed_subcell_count(tmp_path, placed, passes):
    places = [("top", "tie", 0, 0)] if placed else []
    completed = run_check(build_gds(tmp_path / "in.gds", [n_area(2000, 0, 3000, 1000)],
                                    cells={"tie": TIE}, places=places), "top")
    assert completed.returncode == (0 if passes else 1), completed.stdout + completed.stderr


# ---------------------------------------------------------------- the worst part

@pytest.mark.parametrize("order", ["near first", "far first"])
def test_the_farthest_of_two_areas_is_reported_in_either_order(tmp_path, order):
    near, far = n_area(2000, 0, 6000, 1000), n_area(-16000, 0, -2000, 1000)
    areas = [near, far] if order == "near first" else [far, near]
    completed = run_check(build_gds(tmp_path / "in.gds", TIE + areas))
    assert completed.returncode == 0
    assert farthest(completed.stdout) == pytest.approx(16.0, abs=0.011)


@pytest.mark.parametrize("order", ["near tie first", "far tie first"])
def test_the_nearest_of_two_ties_is_the_one_measured(tmp_path, order):
    # the area's left end lies 4 um from the tie at the origin and 1 um from the other
    near_tie = [(ACTIV, (6000, 0, 7000, 1000)), (PSD, (5900, -100, 7100, 1100))]
    ties = TIE + near_tie if order == "far tie first" else near_tie + TIE
    completed = run_check(build_gds(tmp_path / "in.gds", ties + [n_area(5000, 0, 5500, 1000)]))
    assert completed.returncode == 0
    assert farthest(completed.stdout) == pytest.approx(1.0, abs=0.011)


def test_each_part_beyond_the_reach_is_named(tmp_path):
    areas = [n_area(-30000, 0, -20000, 1000), n_area(22000, 0, 30000, 1000)]
    completed = run_check(build_gds(tmp_path / "in.gds", TIE + areas))
    assert completed.returncode == 1
    named = [line for line in completed.stdout.splitlines() if "beyond reach" in line]
    assert len(named) == 2
    assert "FAIL, 2 parts" in completed.stdout


# ---------------------------------------------------------------- input it refuses

def test_a_missing_layout_fails(tmp_path):
    completed = run_check(tmp_path / "none.gds")
    assert completed.returncode == 1
    assert "cannot read" in completed.stderr


def test_a_garbled_layout_fails(tmp_path):
    whole = build_gds(tmp_path / "whole.gds", TIE + [n_area(2000, 0, 3000, 1000)]).read_bytes()
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    completed = run_check(gds)
    assert completed.returncode == 1
    assert "cannot read" in completed.stderr


def test_a_layout_without_activ_fails(tmp_path):
    completed = run_check(build_gds(tmp_path / "in.gds", [(PSD, (0, 0, 1000, 1000))]))
    assert completed.returncode == 1
    assert "no Activ" in completed.stderr


def test_a_layout_without_an_n_area_fails(tmp_path):
    completed = run_check(build_gds(tmp_path / "in.gds", TIE))
    assert completed.returncode == 1
    assert "no N+ Activ" in completed.stderr


def test_a_cell_that_is_not_there_fails(tmp_path):
    gds = build_gds(tmp_path / "in.gds", TIE + [n_area(2000, 0, 3000, 1000)])
    completed = run_check(gds, "nocell")
    assert completed.returncode == 1
    assert "no cell nocell" in completed.stderr


def test_two_top_cells_need_a_name(tmp_path):
    gds = build_gds(tmp_path / "in.gds", TIE + [n_area(2000, 0, 3000, 1000)],
                    cells={"other": TIE})
    completed = run_check(gds)
    assert completed.returncode == 1
    assert "2 top cells" in completed.stderr
    assert run_check(gds, "top").returncode == 0
