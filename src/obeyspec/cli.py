# Command line

import argparse
import sys

from obeyspec import array, characterise, kit, ngspice

PLANNED = {
    "size": "sizes the reference (size ref) or the bias cell (size bias)",
    "verify": "runs signoff sim on every bench of a cell",
}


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

    # commands of later issues, listed in the help only
    for name, summary in PLANNED.items():
        commands.add_parser(name, help=f"{summary} (not built yet)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # answer a planned command before parsing, whatever options follow it
    if argv and argv[0] in PLANNED:
        return run_planned(argv[0])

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
            ngspice.NgspiceError, OSError) as error:
        print(f"obeyspec {arguments.command}: {error}", file=sys.stderr)
        return 2
