# Command line

import argparse
import sys

from obeyspec import array

PLANNED = {
    "characterise": "fits Vbe(T) and dVbe(T) of an npn13G2 device",
    "size": "sizes the reference (size ref) or the bias cell (size bias)",
    "verify": "runs signoff sim on every bench of a cell",
}


def run_array(arguments):
    side = array.parse_side(arguments.side)
    written = array.generate(side, root=arguments.out)
    for path in written:
        print(f"wrote {path}")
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

    # commands of later issues, listed in the help only
    for name, summary in PLANNED.items():
        commands.add_parser(name, help=f"{summary} (not built yet)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # answer a planned command before parsing, whatever options follow it
    if argv and argv[0] in PLANNED:
        return run_planned(argv[0])

    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (array.ArrayError, OSError) as error:
        print(f"obeyspec {arguments.command}: {error}", file=sys.stderr)
        return 2
