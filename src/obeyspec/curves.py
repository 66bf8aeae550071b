# vref over temperature: the core model's prediction against ngspice on the schematic

import csv
import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from obeyspec import benches, core, kit, ngspice, reference

CORNERS = core.CORNERS
# the balancing device as the schematic draws it: collector on va, base and emitter on vss,
# self-heating off, with the design's emitter count
BALANCING_LINE = "XQB[{index}] va vss vss vss npn13G2 Nx={nx} selft=0"


class CurvesError(ValueError):
    pass


def load_design(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CurvesError(f"{path}: no such design file; run obeyspec size ref first") from None
    except tomllib.TOMLDecodeError as error:
        raise CurvesError(f"{path}: {error}") from None


def bench_temps(design):
    """The specification's coldest, nominal and hottest temperatures, as the design's [bench]
    table gives them."""
    try:
        bench = design["bench"]
        return float(bench["temp_min_c"]), float(bench["temp_nominal_c"]), \
            float(bench["temp_max_c"])
    except KeyError as error:
        raise CurvesError(f"the design's [bench] table lacks {error.args[0]!r}") from None


# ---------------------------------------------------------------- the model

def sized_core(design):
    """The core as size ref drew it: segment-rounded resistors at typ and the nominal
    temperature, the array and the balancing devices on va."""
    try:
        values, resistors, arrays = design["core"], design["resistors"], design["array"]
        return core.Core(float(values["r1_ohm"]), float(values["r2_ohm"]),
                         float(values["r3_ohm"]), int(arrays["m"]), int(arrays["ratio"]),
                         core.MATERIALS[resistors["material"]],
                         float(resistors["width_um"]) * 1e-6,
                         int(values.get("balancing_devices", 0)))
    except KeyError as error:
        raise CurvesError(f"the design lacks {error.args[0]!r}") from None


def devices_of(design, device_file, folder):
    """The device laws that size ref sized the design with: the characterised file, or the
    law fitted at the design's own density where its Q1 devices run below the fit's."""
    devices, _ = core.load_devices(device_file)
    try:
        density = design["density"]
        if density["choice"] == "characterised device":
            return devices
        current = float(density["fit_current_a"])
    except KeyError as error:
        raise CurvesError(f"the design's [density] table lacks {error.args[0]!r}") from None
    cold, _, hot = bench_temps(design)
    return reference.refit(kit.root(), current, SimpleNamespace(temp_min=cold, temp_max=hot),
                           folder)


def predicted(sized, devices, corner, temps):
    """The model's vref at each temperature at one corner."""
    return np.array([core.solve(sized, devices[corner], corner, float(celsius)).vref
                     for celsius in temps])


# ---------------------------------------------------------------- the schematic

def deck(netlist_text, design, corner, vdd, control, extra="", cell="ref_pmu"):
    """A deck of the cell alone from a copy of its netlist, with the design's nodeset, at
    the nominal temperature before control runs."""
    root = kit.root()
    _, nominal, _ = bench_temps(design)
    nodes = benches.nodeset(design["nodeset"])
    starts = " ".join(f"{name}={value}" for name, _, value in nodes)
    sets = " ".join(f"v({node})={{{name}}}" for name, node, _ in nodes)
    lines = [f"* {cell} at {corner}, {vdd} V"] + kit.corner_lines(root, corner)
    # the shunts and the gmin stepping of the benches (the start macro of bench_macros.j2)
    lines += [netlist_text, f".param vdd={vdd}", "Vdd vdd 0 {vdd}",
              f"Xdut vdd 0 vref vbp vbpp {cell}", extra,
              ".option rshunt=1e13", ".option gminfactor=2", f".param {starts}",
              f".nodeset {sets}",
              ".control", "set num_threads=1", f"option temp={nominal:g}", *control,
              ".endc", ".end", ""]
    return "\n".join(lines)


def legs(design, step):
    """The two sweeps out of the nominal temperature, as (label, stop, step, points). Each
    leg takes the least number of equal steps of at most step that ends on its end, so that
    the hottest and coldest temperatures are always simulated."""
    if not step > 0:
        raise CurvesError(f"the sweep's step must be above 0 C, not {step!r}")
    cold, nominal, hot = bench_temps(design)
    found = []
    for label, stop in (("hot", hot), ("cold", cold)):
        span = stop - nominal
        intervals = max(1, math.ceil(abs(span) / step - 1e-9))
        found.append((label, stop, span / intervals, intervals + 1))
    return found


def sweep_control(design, step=1.0):
    """Temperature sweeps out of the nominal temperature in both directions, each point
    starting from the last, since a cold or hot operating point found from nothing can land
    in a stuck state. Each point's vref and supply current are printed."""
    _, nominal, _ = bench_temps(design)
    lines = []
    for label, stop, leg_step, count in legs(design, step):
        lines += [f"dc temp {nominal:g} {stop:g} {leg_step:.10g}"]
        lines += [f"let {label} = v(vref)", f"let {label}_idd = -i(vdd)"]
        for index in range(count):
            lines += [f"let value = {label}[{index}]", f"echo \"{label}_{index} = $&value\"",
                      f"let value = {label}_idd[{index}]",
                      f"echo \"{label}_idd_{index} = $&value\""]
    return lines


def expected(design, step=1.0):
    """The names that the sweeps print, each of which the run must give."""
    return [f"{label}{kind}_{index}" for label, _, _, count in legs(design, step)
            for index in range(count) for kind in ("", "_idd")]


def curve(design, values, step=1.0):
    """vref(T) from the coldest to the hottest temperature out of the two sweeps, and the
    supply current."""
    _, nominal, _ = bench_temps(design)
    temps, vref, idd = [], [], []
    hot, cold = legs(design, step)
    for label, _, leg_step, count in (cold, hot):
        indices = range(count - 1, -1, -1) if label == "cold" else range(1, count)
        for index in indices:
            temps.append(nominal + leg_step * index)
            vref.append(values[f"{label}_{index}"])
            idd.append(values[f"{label}_idd_{index}"])
    return np.array(temps, dtype=float), np.array(vref), np.array(idd)


def box_tc(temps, vref, nominal):
    """The box TC in ppm/C against vref at the nominal temperature."""
    reference = float(np.interp(nominal, temps, vref))
    return (vref.max() - vref.min()) / (reference * (temps.max() - temps.min())) * 1e6


def with_balancing(netlist_text, count, nx=core.BALANCING_NX):
    """A copy of the netlist with count balancing devices of nx emitters on va in place of
    those drawn."""
    if count < 0:
        raise CurvesError(f"a count of balancing devices must be 0 or more, not {count}")
    lines = netlist_text.splitlines()
    drawn = [index for index, line in enumerate(lines) if re.match(r"XQB\[\d+\] ", line)]
    q3 = [index for index, line in enumerate(lines) if re.match(r"XQ3\[\d+\] ", line)]
    if not q3:
        raise CurvesError("the netlist has no Q3, beside which the balancing devices go")
    kept = [line for index, line in enumerate(lines) if index not in drawn]
    at = drawn[0] if drawn else q3[-1] + 1
    at -= sum(1 for index in drawn if index < at)
    added = [BALANCING_LINE.format(index=index, nx=nx) for index in range(count - 1, -1, -1)]
    return "\n".join(kept[:at] + added + kept[at:]) + "\n"


def simulate(netlist_text, design, corner, vdd, folder, name, cell, step=1.0):
    """vref(T) and the supply current of the schematic at one corner and supply."""
    text = deck(netlist_text, design, corner, vdd, sweep_control(design, step), cell=cell)
    values = ngspice.run(text, folder, name=name, expect=expected(design, step),
                         osdi=kit.osdi_files(kit.root()))
    return curve(design, values, step)


# ---------------------------------------------------------------- records and pictures

def write_table(path, command, temps, columns):
    """The curves as comma-separated columns, with the command that wrote them first."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# written by {command}; run it again rather than editing this file\n")
        writer = csv.writer(handle)
        writer.writerow(["temp_c"] + list(columns))
        for index, celsius in enumerate(temps):
            writer.writerow([f"{celsius:g}"] + [f"{values[index]:.6f}"
                                                for values in columns.values()])


def picture(path, cell, temps, simulated, model, tcs):
    """Predicted and simulated vref(T) at each corner, in mV, one colour a corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    colours = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for corner in simulated:
        colour = colours.get(corner, "black")
        simulated_tc, model_tc = tcs[corner]
        axes.plot(temps, simulated[corner] * 1e3, color=colour, linewidth=1.8,
                  label=f"{corner}, ngspice ({simulated_tc:.1f} ppm/C)")
        axes.plot(temps, model[corner] * 1e3, color=colour, linewidth=1.2, linestyle="--",
                  label=f"{corner}, model ({model_tc:.1f} ppm/C)")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title(f"{cell}: vref at the nominal supply, schematic against the core model")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, ncol=3, loc="lower center")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def draw(cell, design_path, netlist_path, device_file, out, command, folder, step=1.0):
    """Simulate vref(T) at every corner, write the table and the picture, and return the box
    TCs as {corner: (simulated, predicted)}."""
    design = load_design(design_path)
    netlist_text = Path(netlist_path).read_text()
    _, nominal, _ = bench_temps(design)
    try:
        vdd = float(design["bench"]["vdd_nominal_v"])
    except KeyError:
        raise CurvesError("the design's [bench] table lacks 'vdd_nominal_v'") from None
    sized = sized_core(design)
    devices = devices_of(design, device_file, Path(folder) / cell)
    simulated, model, tcs = {}, {}, {}
    temps = None
    for corner in CORNERS:
        temps, vref, _ = simulate(netlist_text, design, corner, vdd, Path(folder) / cell,
                                  f"vref_{corner}.cir", cell, step)
        simulated[corner] = vref
        model[corner] = predicted(sized, devices, corner, temps)
        tcs[corner] = (box_tc(temps, vref, nominal), box_tc(temps, model[corner], nominal))
    out = Path(out)
    columns = {}
    for corner in CORNERS:
        columns[f"{corner}_ngspice_v"] = simulated[corner]
        columns[f"{corner}_model_v"] = model[corner]
    write_table(out.with_suffix(".csv"), command, temps, columns)
    picture(out, cell, temps, simulated, model, tcs)
    return tcs


# ---------------------------------------------------------------- leakage balancing

def balancing_counts(design):
    """None, the count that size ref drew, and the count that balances Q2's extra (ratio - 1) M
    devices in full, as the design's [balancing] table records them."""
    sized = sized_core(design)
    try:
        full = int(design["balancing"]["full_devices"])
    except KeyError as error:
        raise CurvesError(f"the design's [balancing] table lacks {error.args[0]!r}") from None
    return sorted({0, sized.balancing, full})


def study_balancing(cell, design_path, netlist_path, device_file, folder, counts=None,
                    step=1.0):
    """The box TC at every corner and the nominal supply with each count of balancing
    devices, on the drawn resistors, simulated and from the model. Returns rows of
    (count, corner, simulated, predicted)."""
    design = load_design(design_path)
    netlist_text = Path(netlist_path).read_text()
    _, nominal, _ = bench_temps(design)
    vdd = float(design["bench"]["vdd_nominal_v"])
    sized = sized_core(design)
    devices = devices_of(design, device_file, Path(folder) / cell)
    rows = []
    for count in (counts if counts is not None else balancing_counts(design)):
        trial = replace(sized, balancing=count)
        text = with_balancing(netlist_text, count, int(design["balancing"]["nx"]))
        for corner in CORNERS:
            temps, vref, _ = simulate(text, design, corner, vdd, Path(folder) / cell,
                                      f"balancing_{count}_{corner}.cir", cell, step)
            rows.append((count, corner, box_tc(temps, vref, nominal),
                         box_tc(temps, predicted(trial, devices, corner, temps), nominal)))
    return rows


def balancing_text(command, cells):
    """The study's table in Markdown, with the command that wrote it first. cells maps a cell
    to (its drawn count, its rows)."""
    lines = [f"<!-- written by {command}; run it again rather than editing this file -->", "",
             "Box TC (ppm/C) at the nominal supply over the specification's temperatures, on "
             "the drawn resistors, with each count of balancing devices on va: ngspice on the "
             "schematic and the core model.", ""]
    for cell, (drawn, rows) in cells.items():
        lines += [f"{cell} (size ref draws {drawn})", "",
                  "| devices | " + " | ".join(f"{corner} ngspice | {corner} model"
                                               for corner in CORNERS) + " | worst ngspice |",
                  "|---:|" + "---:|---:|" * len(CORNERS) + "---:|"]
        for count in sorted({row[0] for row in rows}):
            found = {corner: (simulated, model) for number, corner, simulated, model in rows
                     if number == count}
            worst = max(simulated for simulated, _ in found.values())
            lines.append(f"| {count} | " + " | ".join(
                f"{found[corner][0]:.1f} | {found[corner][1]:.1f}" for corner in CORNERS)
                + f" | {worst:.1f} |")
        lines.append("")
    return "\n".join(lines)
