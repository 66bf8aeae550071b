# Loop-gain bench runner

import os
import re
import sys
from pathlib import Path

from obeyspec import ngspice

FIGURES = ("loop_gain_db", "unity_hz", "phase_margin_deg")


class LoopError(Exception):
    pass


def broken(netlist, cell):
    """A copy of the cell as CELL_loop, with two more ports: loop_out, the net that drives the
    second stage's gate, and loop_in, that gate cut away from it. The second stage is found by
    its connections (an NMOS from vbc to vss with its gate on vo1), not by its name."""
    lines = netlist.split("\n")
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise LoopError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise LoopError(f"the subcircuit {cell} has no .ends")

    # find the second stage
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if (len(words) >= 6 and words[0][0] in "xXmM" and "nmos" in words[5].lower()
                and words[1:4] == ["vbc", "vo1", "vss"]):
            found.append(index)
    if len(found) != 1:
        raise LoopError(f"expected one NMOS from vbc to vss with its gate on vo1 in "
                        f"{cell}, found {len(found)}")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = "loop_in"
    lines[found[0]] = " ".join(words)
    head = lines[start].split()
    lines[start] = " ".join([head[0], f"{cell}_loop", *head[2:], gate, "loop_in"])
    return "\n".join(lines[start:end + 1]) + "\n", gate


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python -m obeyspec.loop CELL DECK (run by signoff as a bench command)",
              file=sys.stderr)
        return 2
    cell, deck_path = arguments
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"obeyspec.loop: {missing} is not set; signoff runs this as a bench command",
              file=sys.stderr)
        return 2
    try:
        body = Path(deck_path).read_text()
        cells = netlist.read_text()
        cut, gate = broken(cells, cell)
    except (OSError, LoopError) as error:
        print(f"obeyspec.loop: {error}", file=sys.stderr)
        return 1

    # the deck's title, the header, the whole netlist and the broken copy, then the bench
    title, _, rest = body.partition("\n")
    text = "\n".join([title, f".include {header}", f".include {netlist}", cut, rest])
    print(f"loop: the second stage's gate is cut from {gate}")
    try:
        values = ngspice.run(text, folder, name="loop.cir", expect=[])
    except ngspice.NgspiceError as error:
        print(f"obeyspec.loop: {error}", file=sys.stderr)
        return 1
    log = (folder / "loop.log").read_text()
    for line in log.splitlines():
        if line.startswith("loop:"):
            print(line)
    for name in FIGURES:
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
