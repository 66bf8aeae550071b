# Reference top cell layout script

import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest
from test_rule_lub import run_check as rule_lub

REPO_ROOT = Path(__file__).resolve().parent.parent
SCRIPT = REPO_ROOT / "layout" / "ref" / "ref.tcl"
NO_BARS = REPO_ROOT / "tests" / "faults" / "lub_no_bars.patch"
CELLS = ("ref_pmu", "ref_sensor")
DEVICE = re.compile(r"^ref: device (\S+) (\S+) (.*) parts=(\d+)$")


def params_text(cell):
    return (REPO_ROOT / "layout" / cell / "params.tcl").read_text()


def emitters(text):
    return re.search(r"^set balancing_emitters (\S+)", text, re.M).group(1)


def run_layout(folder, cell, text, script=SCRIPT):
    """Run the layout script on params text in folder, beside the streamed subcells that it
    places; returns the completed process."""
    magic = shutil.which("magic")
    assert magic, "Magic is not on the PATH"
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    gds = folder / "build" / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    for name in ("hbt_array", f"{cell}_res", f"npn13G2_nx{emitters(params_text(cell))}"):
        source = REPO_ROOT / "build" / "gds" / f"{name}.gds"
        assert source.is_file(), f"{source} is missing; run make gds first"
        link = gds / f"{name}.gds"
        if not link.exists():
            link.symlink_to(source)
    params = folder / "params.tcl"
    params.write_text(text)
    rcfile = Path(kit) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    environment = dict(os.environ, REF_PARAMS=str(params))
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def drawn_devices(stdout):
    """The layout script's report: each device's model, width (or emitters), length and parts."""
    found = {}
    for line in stdout.splitlines():
        match = DEVICE.match(line)
        if match:
            name, model, sizes, parts = match.groups()
            fields = dict(item.split("=") for item in sizes.split())
            found[name] = (model, fields, int(parts))
    return found


def schematic_devices(cell):
    """The top cell's devices in the xschem netlist: MOS and MIM by name with their sizes, and
    the npn13G2 groups (XQ3[k], XQB[k]) by base name with their count and emitters."""
    netlist = (REPO_ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    body = netlist.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    devices = {}
    groups = defaultdict(list)
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        model = next((word for word in words[1:] if "=" not in word and
                      word in ("sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim", "npn13G2")), None)
        if model is None:
            continue
        if model == "npn13G2":
            groups[words[0][1:].split("[")[0]].append(int(values["Nx"]))
            continue
        devices[words[0][1:]] = (model, float(values["w"].rstrip("u")),
                                 float(values["l"].rstrip("u")))
    return devices, groups


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    runs = {}
    for cell in CELLS:
        folder = tmp_path_factory.mktemp(cell)
        runs[cell] = run_layout(folder, cell, params_text(cell))
        runs[cell].gds = folder / "build" / "gds" / f"{cell}.gds"
    return runs


@pytest.mark.parametrize("cell", CELLS)
def test_the_script_draws_each_reference(layouts, cell, report):
    completed = layouts[cell]
    assert completed.returncode == 0, completed.stderr
    written = [line for line in completed.stdout.splitlines() if line.startswith("ref: wrote")]
    report(written[0] if written else "no GDS written")
    assert written


@pytest.mark.parametrize("cell", CELLS)
def test_the_drawn_devices_are_the_schematics(layouts, cell, report):
    drawn = drawn_devices(layouts[cell].stdout)
    devices, groups = schematic_devices(cell)
    report(f"{cell}: {len(drawn)} devices drawn, {len(devices)} MOS and MIM devices and "
           f"{len(groups)} npn13G2 groups in the schematic")
    for name, (model, w, l) in devices.items():
        assert name in drawn, f"{name} is not drawn"
        drawn_model, sizes, _ = drawn[name]
        assert drawn_model == model, name
        assert float(sizes["w"]) == pytest.approx(w, abs=0.011), name
        assert float(sizes["l"]) == pytest.approx(l, abs=0.011), name
    for name, nx in groups.items():
        assert name in drawn, f"{name} is not drawn"
        drawn_model, sizes, parts = drawn[name]
        assert drawn_model == "npn13G2" and parts == len(nx), name
        assert set(nx) == {int(sizes["nx"])}, name
    assert set(drawn) == set(devices) | set(groups)


@pytest.mark.parametrize("cell", CELLS)
def test_every_n_area_lies_within_reach_of_a_substrate_tie(layouts, cell, report):
    assert layouts[cell].returncode == 0, layouts[cell].stderr
    completed = rule_lub(layouts[cell].gds, cell)
    report(completed.stdout.strip())
    assert completed.returncode == 0, completed.stdout + completed.stderr


def test_the_array_keeps_every_n_area_within_reach_of_a_substrate_tie(report):
    gds = REPO_ROOT / "build" / "gds" / "hbt_array.gds"
    assert gds.is_file(), f"{gds} is missing; run make gds first"
    completed = rule_lub(gds, "hbt_array")
    report(completed.stdout.strip())
    assert completed.returncode == 0, completed.stdout + completed.stderr


def test_the_load_without_its_bars_is_beyond_reach(tmp_path, report):
    # copy the script beside the drawing procedures that it sources, and plant the bug
    copy = tmp_path / "copy"
    for part in ("layout/ref/ref.tcl", "layout/drawing.tcl"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO_ROOT / part, copy / part)
    patched = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(NO_BARS)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # the four middle fingers of pmu's load stand beyond reach
    completed = run_layout(tmp_path, "ref_pmu", params_text("ref_pmu"),
                           script=copy / "layout" / "ref" / "ref.tcl")
    assert completed.returncode == 0, completed.stderr
    checked = rule_lub(tmp_path / "build" / "gds" / "ref_pmu.gds", "ref_pmu")
    report(checked.stdout.strip())
    assert checked.returncode == 1
    assert "FAIL, 4 parts" in checked.stdout

    # by hand, half the finger's 56.68 um of diffusion, its outline's 0.05 um and the gap
    # to the ring
    length = float(re.search(r"^set load_l (\S+)", params_text("ref_pmu"), re.M).group(1))
    farthest = re.search(r"farthest part (\S+) um", checked.stdout).group(1)
    assert float(farthest) == pytest.approx((length + 0.68) / 2 + 0.05 + 1.5, abs=0.011)


def test_a_missing_entry_is_refused_and_named(tmp_path):
    text = re.sub(r"^set pair_w .*\n", "", params_text("ref_pmu"), flags=re.M)
    completed = run_layout(tmp_path, "ref_pmu", text)
    assert completed.returncode == 1
    assert "sets no pair_w" in completed.stderr


@pytest.mark.parametrize("entry, value", [("pair_w", "eighty"), ("kick_l", "-3"),
                                          ("cc_side", "0"), ("balancing_devices", "2.5"),
                                          ("q3_devices", "0")])
def test_a_garbled_entry_is_refused_and_named(tmp_path, entry, value):
    text = re.sub(rf"^set {entry} .*$", f"set {entry} {value}", params_text("ref_pmu"),
                  flags=re.M)
    completed = run_layout(tmp_path, "ref_pmu", text)
    assert completed.returncode == 1
    assert entry in completed.stderr and value in completed.stderr


def test_a_params_file_that_does_not_read_is_refused(tmp_path):
    completed = run_layout(tmp_path, "ref_pmu", params_text("ref_pmu") + "set unclosed {\n")
    assert completed.returncode == 1
    assert "params.tcl" in completed.stderr


def test_a_unit_that_is_no_whole_number_of_fingers_is_refused(tmp_path):
    text = re.sub(r"^set unit_w .*$", "set unit_w 5", params_text("ref_pmu"), flags=re.M)
    completed = run_layout(tmp_path, "ref_pmu", text)
    assert completed.returncode == 1
    assert "no whole number" in completed.stderr
