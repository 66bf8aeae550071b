# Loop-gain bench runner

import sys
from pathlib import Path

from obeyspec import command, ngspice

FIGURES = ("loop_gain_db", "unity_hz", "phase_margin_deg")


class LoopError(Exception):
    pass


def broken(netlist, cell):
    """A copy of the cell as CELL_loop, with two more ports: loop_out, the net that drives the
    second stage's gate, and loop_in, that gate cut away from it. The second stage is found by
    its connections (an NMOS from vbc to vss with its gate on vo1), not by its name. In an
    RC-extracted netlist its pins lie on pieces of those nets, and the gate's own piece is cut
    and brought out."""
    lines = netlist.split("\n")
    start, end = command.span(lines, cell, LoopError)

    # find the second stage
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if (len(words) >= 6 and words[0][0] in "xXmM" and "nmos" in words[5].lower()
                and [command.net(word) for word in words[1:4]] == ["vbc", "vo1", "vss"]):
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


def measure(cell, body, netlist, header, folder, osdi=()):
    """Run the bench on a copy of the cell cut at the second stage's gate and return the
    lines to print: where the cut lies, the loop lines of the log and the figures. signoff's
    own environment loads the compiled models, so osdi is for runs of the tests alone."""
    cut, gate = broken(Path(netlist).read_text(), cell)
    values = ngspice.run(command.deck(body, header, netlist, cut), folder, name="loop.cir",
                         expect=[], osdi=osdi)
    lines = [f"loop: the second stage's gate is cut from {gate}"]
    log = (Path(folder) / "loop.log").read_text()
    lines += [line for line in log.splitlines() if line.startswith("loop:")]
    lines += [f"{name} = {values[name]:.6g}" for name in FIGURES if name in values]
    return lines


def main(arguments=None):
    return command.main("loop", arguments, measure, (LoopError,))


if __name__ == "__main__":
    sys.exit(main())
