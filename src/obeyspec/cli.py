# Command line

import argparse
import os
import sys
from pathlib import Path

from obeyspec import (array, characterise, core, curves, kit, mosfet, ngspice, reference,
                      spec, verify, views)

DEVICE_DATA = "tests/cases/npn13G2.toml"


def run_array(arguments):
    side = array.parse_side(arguments.side)
    written = array.generate(side, root=arguments.out)
    for path in written:
        print(f"wrote {path}")
    return 0


def run_characterise(arguments):
    characterise.characterise(arguments.device, arguments.ic, arguments.temps,
                              corners_text=arguments.corners,
                              devices_text=arguments.devices, out=arguments.out,
                              kit_name=arguments.kit)
    return 0


def size_command(arguments):
    words = ["obeyspec size ref", "--spec", arguments.spec, "--ratio", arguments.ratio]
    if arguments.resistor != "rppd":
        words += ["--resistor", arguments.resistor]
    if arguments.device_data != DEVICE_DATA:
        words += ["--device-data", arguments.device_data]
    return " ".join(words)


def run_size_ref(arguments):
    # check every input before anything runs or is written
    if arguments.ratio != str(array.RATIO):
        raise reference.SizingError(f"--ratio {arguments.ratio!r}: the array is 1:{array.RATIO}, "
                                    f"so the ratio must be {array.RATIO}")
    if arguments.resistor not in core.MATERIALS:
        raise reference.SizingError(f"--resistor {arguments.resistor!r}: choose rppd or rhigh")
    sizing = spec.load(arguments.spec)
    kit_root = kit.root(sizing.kit)
    devices, _ = core.load_devices(arguments.device_data, kit_name=sizing.kit,
                                   ratio=array.RATIO)
    command = size_command(arguments)
    print(command)

    # size, print, then write
    # the working runs go into a folder of this process, so that two sizings at once never
    # share one, and --out receives the views alone
    design = reference.size(sizing, devices, kit_root, ratio=array.RATIO,
                            resistor=arguments.resistor, command=command,
                            folder=Path("build") / "size_ref" / str(os.getpid()))
    print(views.report(design))
    print()
    for path in views.write(design, arguments.out, command):
        print(f"wrote {path}")
    if design.stretch_misses:
        print(f"\n{len(design.stretch_misses)} figure(s) miss goals of the stretch table, "
              "which bind nothing and leave the exit code 0:")
        for miss in design.stretch_misses:
            print(f"  stretch miss: {miss}")
    if design.misses:
        print(f"\n{len(design.misses)} figure(s) miss their targets:")
        for miss in design.misses:
            print(f"  miss: {miss}")
        if not arguments.allow_miss:
            print("obeyspec size ref: exits non-zero because of the misses above "
                  "(--allow-miss lists them and exits 0)", file=sys.stderr)
            return 1
    else:
        print("\nevery figure meets its binding target")
    return 0


def cell_paths(cell):
    return f"design/{cell}.toml", f"build/netlist/{cell}.spice"


def run_curves(arguments):
    design_path, netlist_path = cell_paths(arguments.cell)
    out = arguments.out or f"doc/pictures/{arguments.cell}_vref.png"
    command = f"obeyspec curves {arguments.cell}"
    tcs = curves.draw(arguments.cell, design_path, netlist_path, arguments.device_data, out,
                      command, "build/curves", arguments.step)
    for corner, (simulated, predicted) in tcs.items():
        print(f"{arguments.cell} at {corner}: box TC {simulated:.1f} ppm/C simulated, "
              f"{predicted:.1f} predicted")
    print(f"wrote {out} and its table")
    return 0


def run_balancing(arguments):
    command = "obeyspec balancing " + " ".join(arguments.cells)
    found = {}
    for cell in arguments.cells:
        design_path, netlist_path = cell_paths(cell)
        drawn = curves.sized_core(curves.load_design(design_path)).balancing
        rows = curves.study_balancing(cell, design_path, netlist_path, arguments.device_data,
                                      "build/balancing", step=arguments.step)
        for count, corner, simulated, predicted in rows:
            print(f"{cell}, {count} balancing devices, {corner}: box TC {simulated:.1f} ppm/C "
                  f"simulated, {predicted:.1f} predicted")
        found[cell] = (drawn, rows)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(curves.balancing_text(command, found))
    print(f"wrote {arguments.out}")
    return 0


def run_verify(arguments):
    return verify.verify(arguments.cell, arguments.corners, arguments.mc, arguments.seed)


def run_planned(command):
    # say plainly that nothing was done, so that no script mistakes this for a result
    print(f"obeyspec {command} is not built yet; nothing was run or written", file=sys.stderr)
    return 2


def parser():
    top = argparse.ArgumentParser(prog="obeyspec",
                                  description="Sizing of SG13G2 reference and bias cells.")
    commands = top.add_subparsers(dest="command", required=True)

    # the array generator
    generator = commands.add_parser("array", help="types out the 1:8 npn13G2 array's "
                                    "schematic, symbol and placement")
    generator.add_argument("--side", required=True,
                           help="devices along one side of a unit (M = side squared)")
    generator.add_argument("--out", default=".", help="the repository root to write into")
    generator.set_defaults(handler=run_array)

    # the device fit
    fitter = commands.add_parser("characterise", help="fits Vbe(T) and dVbe(T) of an "
                                 "npn13G2 device at the HBT corners")
    fitter.add_argument("device", help="the kit's device, such as npn13G2")
    fitter.add_argument("--ic", required=True, help="collector current of a unit, such as 1u")
    fitter.add_argument("--temps", required=True,
                        help="start:stop:step in C, both ends included, such as -40:125:15")
    fitter.add_argument("--corners", default=characterise.DEFAULT_CORNERS,
                        help=f"HBT corners (default {characterise.DEFAULT_CORNERS})")
    fitter.add_argument("--devices", default="1", help="devices in a unit (default 1)")
    fitter.add_argument("--out", help="the file to write (default tests/cases/DEVICE.toml)")
    fitter.add_argument("--kit", default=kit.NAME, help=f"the kit (default {kit.NAME})")
    fitter.set_defaults(handler=run_characterise)

    # the sizing of the reference; size bias comes later
    sizer = commands.add_parser("size", help="sizes the reference (size ref); "
                                "size bias is not built yet")
    kinds = sizer.add_subparsers(dest="kind", required=True)
    ref = kinds.add_parser("ref", help="sizes the current-mode reference from a specification")
    ref.add_argument("--spec", required=True, help="the specification, such as specs/pmu.toml")
    ref.add_argument("--ratio", required=True, help="area ratio n of the array (8)")
    ref.add_argument("--resistor", default="rppd", help="rppd (default) or rhigh")
    ref.add_argument("--device-data", default=DEVICE_DATA,
                     help=f"the characterised device (default {DEVICE_DATA})")
    ref.add_argument("--out", default=".", help="the repository root to write into")
    ref.add_argument("--allow-miss", action="store_true",
                     help="list figures that miss their targets and exit 0")
    ref.set_defaults(handler=run_size_ref)
    # main answers size bias before parsing; this entry only lists it in the help
    kinds.add_parser("bias", help="sizes the bias cell (not built yet)")

    # vref over temperature against the model, and the balancing study
    plotter = commands.add_parser("curves", help="simulates vref(T) of a cell's schematic at "
                                  "every corner and draws it beside the core model's")
    plotter.add_argument("cell", help="the cell, such as ref_pmu")
    plotter.add_argument("--out", help="the picture (default doc/pictures/CELL_vref.png); its "
                         "table goes beside it as .csv")
    plotter.add_argument("--step", type=float, default=1.0, help="C between points (default 1)")
    plotter.add_argument("--device-data", default=DEVICE_DATA,
                         help=f"the characterised device (default {DEVICE_DATA})")
    plotter.set_defaults(handler=run_curves)
    balancer = commands.add_parser("balancing", help="simulates the box TC of each cell with "
                                   "no balancing devices, the drawn count and the full count")
    balancer.add_argument("cells", nargs="+", help="the cells, such as ref_pmu ref_sensor")
    balancer.add_argument("--out", default="doc/leakage_balancing.md", help="the table to write")
    balancer.add_argument("--step", type=float, default=1.0, help="C between points (default 1)")
    balancer.add_argument("--device-data", default=DEVICE_DATA,
                          help=f"the characterised device (default {DEVICE_DATA})")
    balancer.set_defaults(handler=run_balancing)

    # the benches of a cell, judged by signoff sim
    checker = commands.add_parser("verify", help="runs signoff sim on every bench of a cell")
    checker.add_argument("cell", help="the cell, such as ref_pmu or hbt_array")
    checker.add_argument("--corners", help="corners of the configuration, with commas between "
                         "them, such as typ,slow,fast (default each row's own)")
    checker.add_argument("--mc", help="Monte Carlo samples for the rows that have any; 0 leaves "
                         "those rows out (default each row's own)")
    checker.add_argument("--seed", help="another draw of the samples, 1 or more "
                         "(default signoff's first draw)")
    checker.set_defaults(handler=run_verify)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # answer size bias before parsing, whatever options follow it
    if argv[:2] == ["size", "bias"]:
        return run_planned("size bias")

    # argparse takes -40:125:15 or -1u for an option, so fuse such a value to its flag
    index = 0
    while index < len(argv) - 1:
        if argv[index] in ("--temps", "--ic"):
            argv[index:index + 2] = [f"{argv[index]}={argv[index + 1]}"]
        index += 1

    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (array.ArrayError, characterise.CharacteriseError, kit.KitError,
            ngspice.NgspiceError, spec.SpecError, core.CoreError, reference.SizingError,
            mosfet.MosfetError, verify.VerifyError, curves.CurvesError, OSError) as error:
        command = " ".join(filter(None, (arguments.command, getattr(arguments, "kind", None))))
        print(f"obeyspec {command}: {error}", file=sys.stderr)
        return 2
