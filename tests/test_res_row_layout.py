# Resistor row layout and its EXTBlock step

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent
SCRIPT = REPO_ROOT / "layout" / "res_row" / "res_row.tcl"
EXTBLOCK = REPO_ROOT / "layout" / "res_row" / "extblock.py"

# one rppd segment as the EXTBlock step sees it, in nm: end caps on GatPoly, body on PolyRes
SEGMENT = {(5, 0): [(-500, 6100, 500, 6530), (-500, -6530, 500, -6100)],
           (128, 0): [(-500, -6100, 500, 6100)]}

BUILD = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
segment = layout.create_cell("segment")
for layer, boxes in spec["shapes"]:
    for box in boxes:
        segment.shapes(layout.layer(*layer)).insert(db.Box(*box))
top = layout.create_cell("top")
for x in spec["places"]:
    top.insert(db.CellInstArray(segment.cell_index(), db.Trans(x, 0)))
layout.write(sys.argv[1])
"""

SHAPES = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
result = {"cells": {}, "labels": [], "instances": 0}
extblock = layout.find_layer(111, 0)
for cell in layout.each_cell():
    shapes = [] if extblock is None else cell.shapes(extblock).each()
    result["cells"][cell.name] = [[box.left, box.bottom, box.right, box.top]
                                  for box in (shape.bbox() for shape in shapes)]
top = layout.top_cell()
result["top"] = top.name
result["instances"] = sum(1 for _ in top.each_inst())
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            result["labels"].append(shape.text_string)
print(json.dumps(result))
"""


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def run_python(code, *arguments):
    completed = subprocess.run([klayout_python(), "-c", code, *arguments],
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    return completed.stdout


def build_gds(path, places, shapes=SEGMENT):
    spec = {"shapes": [[list(layer), boxes] for layer, boxes in shapes.items()], "places": places}
    run_python(BUILD, str(path), json.dumps(spec))


def read_gds(path):
    return json.loads(run_python(SHAPES, str(path)))


def run_extblock(*arguments):
    return subprocess.run([klayout_python(), str(EXTBLOCK), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def pitch_for_gap(gap_nm):
    # EXTBlock is 0.18 um beyond the 1 um poly on each side, so 1.36 um wide
    return 1360 + gap_nm


# ---------------------------------------------------------------- EXTBlock step

def test_each_body_gets_extblock_in_its_own_cell(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    build_gds(source, [0, pitch_for_gap(640)])
    completed = run_extblock(source, target)
    assert completed.returncode == 0, completed.stderr
    result = read_gds(target)
    assert result["cells"]["segment"] == [[-680, -6710, 680, 6710]]
    assert result["cells"]["top"] == []


def test_a_gap_just_under_the_space_rule_is_filled(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    build_gds(source, [0, pitch_for_gap(300)])
    assert run_extblock(source, target).returncode == 0
    assert read_gds(target)["cells"]["top"] == [[680, -6710, 980, 6710]]


def test_a_gap_at_the_space_rule_is_left_open(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    build_gds(source, [0, pitch_for_gap(310)])
    assert run_extblock(source, target).returncode == 0
    assert read_gds(target)["cells"]["top"] == []


def test_a_layout_without_rppd_fails(tmp_path):
    source = tmp_path / "in.gds"
    build_gds(source, [0], shapes={(8, 0): [(0, 0, 1000, 1000)]})
    completed = run_extblock(source, tmp_path / "out.gds")
    assert completed.returncode == 1
    assert "no rppd" in completed.stderr
    assert not (tmp_path / "out.gds").exists()


def test_a_missing_gds_fails(tmp_path):
    completed = run_extblock(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert completed.returncode == 1
    assert "absent.gds" in completed.stderr


def test_a_garbled_gds_fails(tmp_path):
    source = tmp_path / "in.gds"
    source.write_text("not a stream\n")
    assert run_extblock(source, tmp_path / "out.gds").returncode == 1


def test_a_missing_argument_fails(tmp_path):
    assert run_extblock(tmp_path / "in.gds").returncode == 2


# ---------------------------------------------------------------- layout script

PARAMS = """set cell {cell}
set segment_w {width}
set segment_l 2
set aspect {aspect}
set rows {{
  {{{core}}}
  {{{mirror}}}
}}
set resistors {{{resistors}}}
"""
CORE = "dummy ra rb ra rb ra dummy"
MIRROR = "dummy rc rc dummy"


def run_layout(tmp_path, text=None, environment=None, **values):
    magic = shutil.which("magic")
    assert magic, "Magic is not on the PATH"
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    fields = {"cell": "small_res", "width": 1, "aspect": 1.0, "core": CORE,
              "mirror": MIRROR, "resistors": "ra rb rc"}
    fields.update(values)
    params = tmp_path / "params.tcl"
    params.write_text(PARAMS.format(**fields) if text is None else text)
    env = dict(os.environ, RES_PARAMS=str(params))
    if environment is not None:
        env = environment
    rcfile = Path(kit) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    completed = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                               cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True, timeout=300)
    gds = tmp_path / "build" / "gds" / f"{fields['cell']}.magic.gds"
    return completed, gds


def lines_of(completed):
    match = re.search(r"in (\d+) lines of (\d+)", completed.stdout)
    assert match, completed.stdout
    return int(match.group(1)), int(match.group(2))


def test_a_small_row_is_drawn_with_every_port(tmp_path):
    completed, gds = run_layout(tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = read_gds(gds)
    assert result["top"] == "small_res"
    assert result["instances"] >= 11
    assert sorted(result["labels"]) == sorted(
        ["ra_a", "ra_b", "rb_a", "rb_b", "rc_a", "rc_b", "vss"])


def test_a_tall_aspect_folds_into_more_lines_than_a_wide_one(tmp_path):
    (tmp_path / "tall").mkdir()
    (tmp_path / "wide").mkdir()
    tall, _ = run_layout(tmp_path / "tall", aspect=0.2)
    wide, _ = run_layout(tmp_path / "wide", aspect=5.0)
    assert lines_of(tall)[0] > lines_of(wide)[0]


def test_a_width_just_under_the_rppd_least_fails(tmp_path):
    completed, gds = run_layout(tmp_path, width=0.49)
    assert completed.returncode == 1
    assert "least width" in completed.stderr
    assert not gds.exists()


@pytest.mark.parametrize("values, message", [
    ({"core": "dummy ra rx ra dummy"}, "row entry rx"),
    ({"resistors": "ra rb rc rd"}, "resistor rd has no segment"),
    ({"aspect": "wide"}, "aspect in"),
])
def test_a_bad_params_file_fails(tmp_path, values, message):
    completed, gds = run_layout(tmp_path, **values)
    assert completed.returncode == 1
    assert message in completed.stderr
    assert not gds.exists()


def test_a_ports_list_that_differs_from_the_rows_fails(tmp_path):
    text = PARAMS.format(cell="small_res", width=1, aspect=1.0, core=CORE, mirror=MIRROR,
                         resistors="ra rb rc") + "set ports {ra_a ra_b rb_a rb_b vss}\n"
    completed, _ = run_layout(tmp_path, text=text)
    assert completed.returncode == 1
    assert "are not those of the rows" in completed.stderr


def test_a_garbled_params_file_fails(tmp_path):
    completed, _ = run_layout(tmp_path, text="set rows {\n")
    assert completed.returncode == 1
    assert "missing close-brace" in completed.stderr


def test_a_missing_params_variable_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "RES_PARAMS"}
    completed, _ = run_layout(tmp_path, environment=environment)
    assert completed.returncode == 1
    assert "RES_PARAMS" in completed.stderr
