# The top schematic against the flat one it replaced, netlisted by xschem

import tomllib

import jinja2
import pytest

from obeyspec import array, drawing, flatten, reference, views

CELLS = ("ref_pmu", "ref_sensor")
COMMAND = "obeyspec size ref, rendered by the test"
LIMIT = 60
NOT_INSTANCES = {"lab_pin.sym", "lab_wire.sym", "iopin.sym", "ipin.sym", "opin.sym"}

# the flat drawing as size ref wrote it before the row cell, kept in tests/cases
FLAT_PINS = {"sg13_hv_pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),
             "sg13_hv_nmos": ((20, -30), (-20, 0), (20, 30), (20, 0))}
FLAT_PITCH = (160, 140)


def flat_schematic(repo_root, design):
    """The flat schematic of the design: every device on a grid of 16 a row, each of its
    pins labelled with its net."""
    placed = []
    for index, (name, symbol, nets, params) in enumerate(views.netlist_devices(design)):
        x, y = (index % 16) * FLAT_PITCH[0], (index // 16) * FLAT_PITCH[1]
        model = dict(params).get("model", "")
        if model in FLAT_PINS:
            offsets = FLAT_PINS[model]
        elif symbol.endswith("npn13G2.sym"):
            offsets = ((20, -30), (-20, 0), (20, 30), (20, 0))
        elif symbol.endswith("hbt_array.sym"):
            offsets = ((-80, -20), (-80, 20), (0, 60))
        else:
            offsets = ((0, -30), (0, 30))
        pins = [(dx, dy, net) for (dx, dy), net in zip(offsets, nets)]
        placed.append(dict(index=index, name=name, symbol=symbol, x=x, y=y, pins=pins,
                           params=params))
    values = design.values
    resistors = values["resistors"]
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(repo_root / "tests" / "cases"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True,
        lstrip_blocks=True)
    return environment.get_template("ref_flat.sch.j2").render(
        command=COMMAND, name=design.name, ports=views.PORTS, devices=placed,
        ratio=values["array"]["ratio"], m=values["array"]["m"],
        vref=f"{values['core']['vref_v']:.3f}", r1=resistors["r1_segments"],
        r2=resistors["r2a_segments"], r3=resistors["r3_segments"],
        segment=f"w {resistors['width_um']:g} um, l {resistors['segment_um']:.2f} um")


def load_design(repo_root, cell):
    path = repo_root / "design" / f"{cell}.toml"
    assert path.is_file(), f"{path} is missing; run obeyspec size ref first"
    values = tomllib.loads(path.read_text())
    values.pop("misses")
    return reference.Design(cell, COMMAND, values)


def write(texts):
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def instances(text):
    """The instances of a schematic, pins and labels not counted."""
    names = []
    for line in text.splitlines():
        if line.startswith("C {"):
            symbol = line[3:line.index("}")]
            if symbol.rsplit("/", 1)[-1] not in NOT_INSTANCES:
                names.append(symbol)
    return names


@pytest.fixture(scope="module", params=CELLS)
def netlists(request, repo_root, tmp_path_factory, xschem_netlist):
    """The flat and the new netlist of one cell, both from its design file."""
    cell = request.param
    design = load_design(repo_root, cell)
    side = design.values["array"]["side"]
    flat_root, new_root = (tmp_path_factory.mktemp(f"{cell}_{name}") for name in ("flat", "new"))
    write({flat_root / "xschem" / cell / f"{cell}.sch": flat_schematic(repo_root, design)})
    write(array.views(side, root=flat_root))
    write({new_root / "xschem" / cell / f"{cell}.sch": views.schematic(design, COMMAND)})
    write(views.row_cell_views(design, new_root, COMMAND))
    write(array.views(side, root=new_root))
    return cell, xschem_netlist(flat_root, cell), xschem_netlist(new_root, cell), \
        (new_root / "xschem" / cell / f"{cell}.sch").read_text()


# ---------------------------------------------------------------- the device list

def test_the_flattened_devices_equal_those_of_the_flat_schematic(netlists, report):
    cell, flat, new = netlists[:3]
    before, after = (flatten.netlist_signature(text, cell) for text in (flat, new))
    report(f"{cell}: {sum(before.values())} entries before and {sum(after.values())} after, "
           f"resistor chains counted once")
    assert before - after == {} and after - before == {}, (
        f"only before: {list((before - after).items())[:3]}\n"
        f"only after: {list((after - before).items())[:3]}")


def test_every_device_keeps_its_name(netlists, report):
    cell, flat, new = netlists[:3]
    before, after = ([device.path.rsplit("/", 1)[-1] for device in flatten.flatten(text, cell)]
                     for text in (flat, new))
    report(f"{cell}: {len(before)} devices")
    assert sorted(before) == sorted(after)


def test_the_cell_keeps_its_ports_in_order(netlists):
    cell, flat, new = netlists[:3]
    assert flatten.parse(flat)[cell].ports == flatten.parse(new)[cell].ports == \
        ("vdd", "vss", "vref", "vbp", "vbpp")


def test_the_resistor_chains_now_lie_in_the_row_cell(netlists):
    cell, _, new = netlists[:3]
    top = flatten.parse(new)[cell]
    assert not [name for name, _, model, _ in top.instances if model == "rppd"]
    assert [model for name, _, model, _ in top.instances if name == "XRES"] == [f"{cell}_res"]


def op_figures(run_deck, repo_root, text, cell, name):
    """The op bench's figures on a netlist at typ, 27 C, 3.3 V."""
    deck = (repo_root / "benches" / cell / "op.sp").read_text()
    return run_deck(text, deck, name, repo_root / "build" / "tests" / "top_schematic",
                    expect=["vref", "idd_ua"])


def test_the_op_bench_reads_the_same_on_both_netlists(netlists, repo_root, run_deck, report):
    cell, flat, new = netlists[:3]
    before = op_figures(run_deck, repo_root, flat, cell, f"{cell}_flat")
    after = op_figures(run_deck, repo_root, new, cell, f"{cell}_redrawn")
    report(f"{cell} at typ, 27 C, 3.3 V: vref {before['vref']:.7f} and {after['vref']:.7f} V, "
           f"supply {before['idd_ua']:.5f} and {after['idd_ua']:.5f} uA")
    assert after["vref"] == pytest.approx(before["vref"], rel=1e-6)
    assert after["idd_ua"] == pytest.approx(before["idd_ua"], rel=1e-6)


# ---------------------------------------------------------------- the size of the drawing

@pytest.mark.parametrize("cell", CELLS)
def test_the_committed_top_schematic_has_at_most_60_instances(repo_root, cell, report):
    path = repo_root / "xschem" / cell / f"{cell}.sch"
    assert path.is_file(), f"{path} is missing; run obeyspec size ref first"
    count = len(instances(path.read_text()))
    report(f"{cell}: {count} instances at the top level")
    assert 0 < count <= LIMIT


def test_the_rendered_top_schematic_has_at_most_60_instances(netlists):
    assert 0 < len(instances(netlists[3])) <= LIMIT


def test_the_count_leaves_out_pins_and_labels():
    text = "\n".join(["C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1}", "C {lab_pin.sym} 0 0 0 0 {}",
                      "C {devices/iopin.sym} 0 0 0 0 {}", "C {opin.sym} 0 0 0 0 {}",
                      "C {hbt_array/hbt_array.sym} 0 0 0 0 {name=XARR}", "N 0 0 1 0 {}"])
    assert instances(text) == ["sg13g2_pr/rppd.sym", "hbt_array/hbt_array.sym"]


# ---------------------------------------------------------------- the drawing's own checks

def mos(name, drain, gate, source):
    return (name, "sg13g2_pr/sg13_hv_pmos.sym", (drain, gate, source, "vdd"),
            [("model", "sg13_hv_pmos")])


def test_a_wire_between_two_nets_is_refused():
    pins = {"MPA": drawing.pins_of(mos("MPA", "ca", "vbp", "sa"), {}),
            "MCA": drawing.pins_of(mos("MCA", "va", "vbc", "cb"), {})}
    with pytest.raises(drawing.DrawingError, match=r"joins the nets \['ca', 'cb'\]"):
        drawing.connect(pins, [[("MPA", "d"), ("MCA", "s")]])


def test_a_pin_inside_a_wire_is_refused():
    pins = {"MPA": drawing.pins_of(mos("MPA", "ca", "vbp", "sa"), {})}
    with pytest.raises(drawing.DrawingError, match="inside the wire"):
        drawing.connect(pins, [[("MPA", "s"), (260, 60)]])


def test_a_slanted_wire_is_refused():
    pins = {"MPA": drawing.pins_of(mos("MPA", "ca", "vbp", "sa"), {})}
    with pytest.raises(drawing.DrawingError, match="not straight"):
        drawing.connect(pins, [[("MPA", "d"), (300, 100)]])


def test_a_device_without_a_place_is_refused():
    with pytest.raises(drawing.DrawingError, match="no place for MXX"):
        drawing.pins_of(mos("MXX", "a", "b", "c"), {})


# ---------------------------------------------------------------- the balancing devices

def test_the_balancing_devices_are_off_with_their_collectors_on_va_and_no_self_heating(
        netlists, repo_root, report):
    cell, _, new = netlists[:3]
    design = load_design(repo_root, cell)
    count, nx = design.values["core"]["balancing_devices"], design.values["balancing"]["nx"]
    lines = [line for line in new.splitlines() if line.startswith("XQB[")]
    report(f"{cell}: {len(lines)} balancing devices of Nx={nx}")
    assert lines, "the design draws balancing devices, but the netlist has none"
    assert len(lines) == count
    assert all(line.split()[1:7] == ["va", "vss", "vss", "vss", "npn13G2", f"Nx={nx}"]
               and line.endswith(" selft=0") for line in lines), lines[0]


def test_a_design_without_balancing_devices_draws_none(repo_root):
    design = load_design(repo_root, "ref_pmu")
    design.values["core"]["balancing_devices"] = 0
    text = views.schematic(design, COMMAND)
    assert "name=QB" not in text and "name=Q3" in text


def test_a_drawing_that_lacks_a_device_other_than_the_balancing_ones_is_refused(repo_root,
                                                                                 monkeypatch):
    design = load_design(repo_root, "ref_pmu")
    devices = [device for device in views.top_devices(design)
               if not device[0].startswith("Q3")]
    monkeypatch.setattr(views, "top_devices", lambda _: devices)
    with pytest.raises(reference.SizingError, match="Q3"):
        views.schematic(design, COMMAND)
