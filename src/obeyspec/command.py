# Runner of a bench that signoff runs as a command, with the loop cut inside the cell

import os
import re
import sys
from pathlib import Path

from obeyspec import ngspice


def net(node):
    """The net of a node: an RC-extracted netlist names a net's other pieces NET__SUFFIX."""
    return node.split("__", 1)[0]


def nodes(lines, start, end):
    """Every node that an element line of the span names, in the order first seen."""
    found = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "xXmMrRcCdDqQvViIbB":
            continue
        for word in words[1:]:
            if "=" in word:
                break
            found.setdefault(word, None)
    return list(found)


def span(lines, cell, error):
    """The indices of the .subckt line of the cell and of its .ends; error is raised where
    either is missing."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise error(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise error(f"the subcircuit {cell} has no .ends")
    return start, end


def deck(body, header, netlist, cut):
    """The bench's deck: its title, the header, the whole netlist and the broken copy of the
    cell, then the rest of the bench."""
    title, _, rest = body.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", cut, rest])


def main(name, arguments, measure, errors):
    """Read CELL DECK from the arguments and signoff's paths from the environment, then call
    measure(cell, body, netlist, header, folder) for the lines to print. The exit code is 2
    for a wrong call and 1 where measure raises one of errors or a file cannot be read."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print(f"usage: python -m obeyspec.{name} CELL DECK (run by signoff as a bench command)",
              file=sys.stderr)
        return 2
    cell, deck_path = arguments
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"obeyspec.{name}: {missing} is not set; signoff runs this as a bench command",
              file=sys.stderr)
        return 2
    try:
        lines = measure(cell, Path(deck_path).read_text(), netlist, header, folder)
    except (OSError, ngspice.NgspiceError, *errors) as error:
        print(f"obeyspec.{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
