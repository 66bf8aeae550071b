# Views of the sized reference

import math
import re
from pathlib import Path

from obeyspec import array, benches, core, drawing, resistor_row
from obeyspec.reference import SITE, SizingError
from obeyspec.render import render, write_text

# the balancing devices' netlist line: the kit symbol's own, with the card's self-heating off
BALANCING_FORMAT = "@spiceprefix@name @pinlist @model Nx=@Nx selft=0"

PORTS = (("vdd", "iopin.sym"), ("vss", "iopin.sym"), ("vref", "opin.sym"), ("vbp", "opin.sym"),
         ("vbpp", "opin.sym"))


def micron(value):
    return f"{value * 1e6:.4g}u"


def netlist_devices(design):
    """Every instance of the cell as (name, symbol, nets in pin order, parameters)."""
    values = design.values
    sizes = values["devices"]
    resistors = values["resistors"]
    segment = micron(resistors["segment_um"] * 1e-6)
    width = micron(resistors["width_um"] * 1e-6)
    material = resistors["material"]
    items = []

    def mos(name, kind, drain, gate, source, bulk, size):
        model = f"sg13_hv_{kind}"
        items.append((name, f"sg13g2_pr/{model}.sym", (drain, gate, source, bulk),
                      [("model", model), ("spiceprefix", "X"), ("w", micron(size[0])),
                       ("l", micron(size[1])), ("ng", "1"), ("m", "1")]))

    def chain(name, top, bottom, count):
        nets = [top] + [f"{name.lower()}_{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            items.append((f"{name}_{index}", f"sg13g2_pr/{material}.sym",
                          (nets[index], nets[index + 1]),
                          [("model", material), ("spiceprefix", "X"), ("w", width),
                           ("l", segment), ("b", "0"), ("m", "1"), ("body", "vss")]))

    # mirror units with their degeneration, and the cascodes; the diode and the tail may
    # copy a share of the branch current, narrower over a longer resistor
    full = (sizes["unit"], resistors["degeneration_segments"])
    for unit, drain, gate, (size, segments) in (
            ("D", "vbp", "vbp", (sizes["diode_unit"], resistors["diode_degeneration_segments"])),
            ("A", "ca", "vbp", full), ("B", "cb", "vbp", full), ("C", "cc", "vbp", full),
            ("T", "tail", "vbt", (sizes["tail_unit"], resistors["tail_degeneration_segments"]))):
        chain(f"RS{unit}", "vdd", f"s{unit.lower()}", segments)
        mos(f"MP{unit}", "pmos", drain, gate, f"s{unit.lower()}", "vdd", size)

    # The tail's gate follows vbp through a low-pass, so that above the loop's dominant
    # frequencies a change of the branch current no longer reaches the pair through its tail.
    mos("MRF", "pmos", "vbt", "vss", "vbp", "vdd", sizes["tail_filter"])
    filter_side = micron(values["compensation"]["tail_filter_cap_side_um"] * 1e-6)
    items.append(("CF", "sg13g2_pr/cap_cmim.sym", ("vbt", "vdd"),
                  [("model", "cap_cmim"), ("spiceprefix", "X"), ("w", filter_side),
                   ("l", filter_side), ("m", "1")]))
    # the clamp that empties the MIM when the supply falls (FILTER_CLAMP)
    mos("MFC", "nmos", "vbt", "vss", "vss", "vss", sizes["filter_clamp"])
    for unit, source, drain, size in (("D", "vbp", "vbc", sizes["diode_cascode"]),
                                      ("A", "ca", "va", sizes["cascode"]),
                                      ("B", "cb", "vb", sizes["cascode"]),
                                      ("C", "cc", "vref", sizes["cascode"])):
        # each cascode sits in its own well, tied to its source, to avoid body effect
        mos(f"MC{unit}", "pmos", drain, "vbc", source, source, size)

    # core
    items.append(("XARR", "hbt_array/hbt_array.sym", ("va", "vq2", "vss"), []))
    chain("R1", "vb", "vq2", resistors["r1_segments"])
    chain("R2A", "va", "vss", resistors["r2a_segments"])
    chain("R2B", "vb", "vss", resistors["r2b_segments"])
    chain("R3", "vref", "vss", resistors["r3_segments"])
    # the row's two end dummies are drawn in the layout only, shorted to vss

    # amplifier and its compensation
    mos("MP1", "pmos", "d1", "va", "tail", "tail", sizes["pair"])
    mos("MP2", "pmos", "vo1", "vb", "tail", "tail", sizes["pair"])
    mos("MN3", "nmos", "d1", "d1", "vss", "vss", sizes["load"])
    mos("MN4", "nmos", "vo1", "d1", "vss", "vss", sizes["load"])
    mos("MN5", "nmos", "vbc", "vo1", "vss", "vss", sizes["second"])
    compensation = values["compensation"]
    if compensation["rc_segments"]:
        # Rc is no matched part, so it is one long body rather than a chain of units
        items.append(("RC", f"sg13g2_pr/{material}.sym", ("vo1", "vc"),
                      [("model", material), ("spiceprefix", "X"), ("w", width),
                       ("l", micron(compensation["rc_segments"] * resistors["segment_um"] * 1e-6)),
                       ("b", "0"), ("m", "1"), ("body", "vss")]))
        top = "vc"
    else:
        top = "vo1"
    side = micron(compensation["cc_side_um"] * 1e-6)
    items.append(("CC", "sg13g2_pr/cap_cmim.sym", (top, "vss"),
                  [("model", "cap_cmim"), ("spiceprefix", "X"), ("w", side), ("l", side),
                   ("m", "1")]))

    # PTAT copy through Q3 and its cascode
    count = values["array"]["q3_devices"]
    items.append((f"Q3[{count - 1}:0]", "sg13g2_pr/npn13G2.sym", ("c3", "va", "vss", "vss"),
                  [("model", "npn13G2"), ("spiceprefix", "X"), ("Nx", "1")]))
    mos("MNC", "nmos", "vbpp", "tail", "c3", "vss", sizes["q3_cascode"])
    mos("MPP", "pmos", "vbpp", "vbpp", "vdd", "vdd", sizes["ptat_diode"])

    # Devices whose collector-substrate leakage balances Q2's on Q1's side, each of the emitter
    # count that size ref chose: each collector on va and each base and emitter on vss, so
    # that the device is off and its collector carries the substrate junction's leakage and
    # a little more (reverse and transport current into its base and emitter, which the model
    # leaves out; 2.4 pA against 85 pA at 125 C for a unit device in a single-device run).
    # With base and emitter on va as well, one such device kept ngspice from any operating
    # point of the sensor reference, and LVS drops a device whose terminals all lie on one
    # net. An off device dissipates picowatts, so the card's self-heating network is switched
    # off (selft): left on, its thermal node took NaN on the solver's first steps, and one
    # TC sweep of the sensor then spent 19 minutes in gmin stepping against 24 s without.
    balancing = values["core"]["balancing_devices"]
    if balancing:
        items.append((f"QB[{balancing - 1}:0]", "sg13g2_pr/npn13G2.sym",
                      ("va", "vss", "vss", "vss"),
                      [("model", "npn13G2"), ("spiceprefix", "X"),
                       ("Nx", str(values["balancing"]["nx"])),
                       ("format", f'"{BALANCING_FORMAT}"')]))

    # start-up
    mos("MPQ", "pmos", "nq", "vbpp", "vdd", "vdd", sizes["ptat_diode"])
    mos("MNQ", "nmos", "nq", "nq", "vss", "vss", sizes["sense_diode"])
    mos("MNS", "nmos", "ng", "nq", "vss", "vss", sizes["sense_mirror"])
    mos("MPW", "pmos", "ng", "vss", "vdd", "vdd", sizes["pull_up"])
    mos("MSU", "nmos", "vbc", "ng", "vss", "vss", sizes["starter"])
    # the kick, a follower from vdd that lifts the second stage's gate while ng is high
    mos("MSV", "nmos", "vdd", "ng", "vo1", "vss", sizes["kick"])
    return items


def row_cell(design):
    """The resistor chains of the cell, by their name in the row, and the row cell's name."""
    material = design.values["resistors"]["material"]
    try:
        found = resistor_row.chains(netlist_devices(design), material)
    except resistor_row.RowError as error:
        raise SizingError(f"{design.name}: {error}") from error
    return found, f"{design.name}_res"


def top_devices(design):
    """The instances of the top schematic: every device but the resistors, and the row cell
    with each end of each resistor on the net that its chain joins."""
    found, res_cell = row_cell(design)
    material = design.values["resistors"]["material"]
    devices = [device for device in netlist_devices(design)
               if not device[1].endswith(f"/{material}.sym")]
    nets = tuple(found[resistor][end] for resistor in found for end in "ab") + ("vss",)
    devices.append(("XRES", f"{res_cell}/{res_cell}.sym", nets, []))
    return devices


def facts(design):
    """The key sizes and currents of the design file, a line each, for the top schematic."""
    values = design.values
    sizes, resistors, compensation = values["devices"], values["resistors"], values["compensation"]
    budget, array_values, targets = values["budget"], values["array"], values["targets"]
    nominal = f"typ, {values['bench']['temp_nominal_c']:g} C"

    def size(key):
        width, length = sizes[key]
        return f"{width * 1e6:.4g}/{length * 1e6:.4g}"

    return [
        f"I_P {values['core']['i_p_a'] * 1e9:.0f} nA and branch current "
        f"{budget['i_branch_a'] * 1e6:.3g} uA at {nominal}",
        f"tail copy {budget['tail_copy']:g} and second stage copy {budget['second_copy']:g} "
        "of the branch current",
        f"array 1:{array_values['ratio']} with M = {array_values['m']}, Q3 of "
        f"{array_values['q3_devices']} npn13G2 devices",
        f"R1 {resistors['r1_segments']}, R2a and R2b {resistors['r2a_segments']}, R3 "
        f"{resistors['r3_segments']} segments of w {resistors['width_um']:g} um, l "
        f"{resistors['segment_um']:.4g} um ({resistors['segment_ohm']:.0f} ohm)",
        f"mirror unit {size('unit')} over {resistors['degeneration_segments']} segments, diode "
        f"{size('diode_unit')} over {resistors['diode_degeneration_segments']}, tail "
        f"{size('tail_unit')} over {resistors['tail_degeneration_segments']}",
        f"cascodes {size('cascode')}, the diode's {size('diode_cascode')}",
        f"tail filter {size('tail_filter')} with a MIM of "
        f"{compensation['tail_filter_cap_side_um']:.4g} um square and a clamp "
        f"{size('filter_clamp')}",
        f"pair {size('pair')}, load {size('load')}, second stage {size('second')}",
        f"Cc {compensation['cc_f'] * 1e12:.3g} pF ({compensation['cc_side_um']:.4g} um square), "
        f"Rc {compensation['rc_segments']} segments",
        f"Q3 cascode {size('q3_cascode')}, PTAT diode and sense copy {size('ptat_diode')}",
        f"sense diode {size('sense_diode')}, sense mirror {size('sense_mirror')}, pull-up "
        f"{size('pull_up')}",
        f"starter {size('starter')}, kick {size('kick')}",
        f"vref {values['core']['vref_v']:.4f} V at {nominal} (predicted)",
        f"supply {budget['fast_row_a'] * 1e6:.2f} uA at fast, {targets['supply_vdd_v']:g} V, "
        f"{targets['supply_temp_c']:g} C (predicted)",
        "sizes W/L in um",
    ]


def schematic(design, command):
    values = design.values
    found, res_cell = row_cell(design)
    pins = resistor_row.pin_offsets(found)
    sides = {"_a": drawing.UP, "_b": drawing.DOWN}
    extra_pins = {res_cell: tuple((port, *pins[port], sides.get(port[-2:], drawing.RIGHT))
                                  for port in resistor_row.ports(found))}
    title = (f"{design.name}: current-mode sub-bandgap reference, 1:{values['array']['ratio']} "
             f"array with M = {values['array']['m']}, vref {values['core']['vref_v']:.3f} V")
    try:
        return drawing.schematic(design.name, top_devices(design), extra_pins, PORTS, title,
                                 facts(design), command)
    except drawing.DrawingError as error:
        raise SizingError(f"{design.name}: {error}") from error


def array_aspect(side):
    """Width over height of the array's layout, and the two as text."""
    across = array.sites_across(side)
    width, height = across * SITE[0] * 1e6, across * SITE[1] * 1e6
    return width / height, f"{across} x {SITE[0] * 1e6:g} um by {across} x {SITE[1] * 1e6:g} um"


def row_cell_views(design, root, command):
    """The row cell's schematic, symbol and layout parameters, by path."""
    values = design.values
    resistors = values["resistors"]
    found, res_cell = row_cell(design)
    aspect, array_text = array_aspect(values["array"]["side"])
    segment_text = f"w {resistors['width_um']:g} um, l {resistors['segment_um']:.4g} um"
    rows = [resistors["row"], resistors["mirror_row"]]
    try:
        resistor_row.check_counts(rows, found, values["compensation"]["rc_segments"])
    except resistor_row.RowError as error:
        raise SizingError(f"{design.name}: {error}") from error
    root = Path(root)
    return {
        root / "xschem" / res_cell / f"{res_cell}.sch": resistor_row.schematic(
            res_cell, found, command, segment_text),
        root / "xschem" / res_cell / f"{res_cell}.sym": resistor_row.symbol(
            res_cell, found, command),
        root / "layout" / res_cell / "params.tcl": resistor_row.layout_params(
            res_cell, command, resistors["material"], resistors["width_um"],
            resistors["segment_um"], aspect, array_text, rows, found),
    }


def layout_params(design):
    values = design.values
    resistors = values["resistors"]
    params = [("cell", design.name), ("array_side", values["array"]["side"]),
              ("q3_devices", values["array"]["q3_devices"]),
              ("resistor", resistors["material"]), ("segment_w", f"{resistors['width_um']:g}"),
              ("segment_l", f"{resistors['segment_um']:.4g}"),
              ("degeneration_segments", resistors["degeneration_segments"]),
              ("rc_segments", values["compensation"]["rc_segments"]),
              ("cc_side", f"{values['compensation']['cc_side_um']:.4g}"),
              ("tail_filter_cap_side", f"{values['compensation']['tail_filter_cap_side_um']:.4g}"),
              ("balancing_devices", values["core"]["balancing_devices"]),
              ("balancing_emitters", core.BALANCING_NX),
              ("resistor_row", "{" + " ".join(resistors["row"]) + "}")]
    for key, (w, l) in values["devices"].items():
        params.append((f"{key}_w", f"{w * 1e6:.4g}"))
        params.append((f"{key}_l", f"{l * 1e6:.4g}"))
    return params


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else ("inf" if value > 0 else "nan")
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to TOML")


def design_text(design, command):
    lines = [f"# written by {command}; run it again rather than editing this file",
             f"# sizes and hand analysis of {design.name}; ohms, amperes, volts, metres "
             "unless a key names its unit", ""]

    def table(name, values):
        lines.append(f"[{name}]")
        nested = []
        for key, value in values.items():
            if isinstance(value, dict):
                nested.append((key, value))
            else:
                lines.append(f"{key} = {toml_value(value)}")
        lines.append("")
        for key, value in nested:
            table(f"{name}.{key}", value)

    for name, values in design.values.items():
        table(name, values)
    lines.append("[misses]")
    lines.append(f"list = {toml_value(design.misses)}")
    lines.append(f"stretch = {toml_value(design.stretch_misses)}")
    lines.append("")
    return "\n".join(lines)


def shared_users(root, cell, side):
    """Other designs under root whose array has another side, by name."""
    users = []
    for path in sorted((Path(root) / "design").glob("*.toml")):
        if path.stem == cell:
            continue
        match = re.search(r"^\[array\]\s*\nside = ([0-9]+)", path.read_text(), re.M)
        if match and int(match.group(1)) != side:
            users.append(f"{path.stem} (side {match.group(1)})")
    return users


def write(design, root, command):
    """Write every view of the design. The HBT array is one cell that every design shares, so
    a view of it that differs from the one on disk is refused while another design uses the
    one on disk, and nothing is written then."""
    root = Path(root)
    cell = design.name
    side = design.values["array"]["side"]
    command_array = f"obeyspec array --side {side}"
    shared = array.views(side, root=root, command=command_array)
    users = shared_users(root, cell, side)
    for path, text in shared.items():
        if users and path.exists() and path.read_text() != text:
            raise SizingError(f"{path} is the array of {', '.join(users)}; {cell} needs side "
                              f"{side}, so writing it would change another design's view")

    texts = {
        root / "design" / f"{cell}.toml": design_text(design, command),
        root / "xschem" / cell / f"{cell}.sch": schematic(design, command),
        root / "xschem" / cell / f"{cell}.sym": render("ref.sym.j2", command=command, name=cell,
                                                       vref=f"{design.values['core']['vref_v']:.3f}"),
        root / "layout" / cell / "params.tcl": render("ref_params.tcl.j2", command=command,
                                                      name=cell, params=layout_params(design)),
    }
    texts.update(row_cell_views(design, root, command))
    written = [write_text(path, text) for path, text in texts.items()]
    written += benches.write(design, root, command)
    written += [write_text(path, text) for path, text in shared.items()]
    return written


def report(design):
    """The analysis as text tables, then the misses."""
    lines = []
    for title, header, rows in design.tables:
        widths = [max(len(str(cell)) for cell in column)
                  for column in zip(header, *rows)]
        lines.append("")
        lines.append(title)
        lines.append("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)))
        for row in rows:
            lines.append("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines)
