# Start-up sweep of every equilibrium

import sys
import warnings
from pathlib import Path

import numpy as np

from obeyspec import command, ngspice

# steps of the forced node, from vdd to 0 V with cosine spacing, so finest near both rails
STEPS = 400
# a returned current this close to nothing is a touch, an equilibrium of its own
TOUCH = 1e-11
DATA = "sweep.data"
# the deck's line that puts the sweep on KLU
KLU = "option klu"
# the shunt to ground on every node of the bench, in ohm
SHUNT = 1e11


class SweepError(Exception):
    pass


def broken(netlist, cell):
    """A copy of the cell as CELL_sweep with its node vbc brought out as one more port, which
    the bench forces, and the count of vbc's pieces. vbc joins the cascode diode's drain and
    gate, the gates of the other cascodes, and the drains of the second stage and the starter.
    In an RC-extracted netlist the net has other pieces (vbc__SUFFIX), joined to vbc by the
    wiring's resistors, so the force reaches them all."""
    lines = netlist.split("\n")
    start, end = command.span(lines, cell, SweepError)
    users = [index for index in range(start + 1, end)
             if lines[index].split()[:1] and lines[index].split()[0][0] in "xXmM"
             and "vbc" in [command.net(word) for word in lines[index].split()[1:5]]]
    if not users:
        raise SweepError(f"no device of {cell} joins the node vbc")
    named = command.nodes(lines, start, end)
    if "vbc" not in named:
        raise SweepError(f"{cell} has pieces of vbc but no node named vbc to force")
    pieces = sum(1 for node in named if command.net(node) == "vbc")
    head = lines[start].split()
    lines[start] = " ".join([head[0], f"{cell}_sweep", *head[2:], "vbc"])
    return "\n".join(lines[start:end + 1]) + "\n", pieces


def equilibria(forced, returned, touch=TOUCH):
    """The forced values at which the returned value is nothing: each sign change, at the
    point interpolated between the two steps, and each run of steps within touch of nothing
    (a touch at a rail, or one that does not cross), counted once."""
    forced = np.asarray(forced, dtype=float)
    returned = np.asarray(returned, dtype=float)
    if forced.ndim != 1 or forced.shape != returned.shape or len(forced) < 2:
        raise SweepError("the forced and returned values must be two lists of one length, "
                         "two steps or more")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(returned))):
        raise SweepError("a forced or returned value is not a number")

    # ngspice may give the first step of a sweep twice, so a step of nothing is taken
    steps = np.diff(forced)
    if not (np.all(steps >= 0) or np.all(steps <= 0)) or not steps.any():
        raise SweepError("the forced values must run one way")
    found = []
    inside = False
    for index, value in enumerate(returned):
        if abs(value) <= touch:
            if not inside:
                found.append(float(forced[index]))
            inside = True
            continue
        if index > 0 and not inside and value * returned[index - 1] < 0:
            share = returned[index - 1] / (returned[index - 1] - value)
            found.append(float(forced[index - 1] + share * (forced[index] - forced[index - 1])))
        inside = False
    return found


def read_data(path):
    """The forced voltage and the returned current of the bench's wrdata file."""
    # an empty file is caught by its shape below, so numpy's warning about it is not shown
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: cannot be read ({error})") from None
    if table.shape[1] < 3:
        raise SweepError(f"{path}: expected the sweep, forced and returned columns")
    if table.shape[0] != STEPS + 1:
        raise SweepError(f"{path}: {table.shape[0]} steps of {STEPS + 1}; a step failed")
    return table[:, 1], table[:, 2]


def run(cell, body, netlist, header, folder, osdi=()):
    """Run the bench's deck body on a copy of the cell cut from the netlist file, with the
    header file, in folder, and return the forced values of vbc at every equilibrium and the
    supply. signoff's own environment loads the compiled models, so osdi is for runs of the
    tests alone."""
    netlist, folder = Path(netlist), Path(folder)
    cut, pieces = broken(netlist.read_text(), cell)
    data = folder / DATA
    data.unlink(missing_ok=True)
    deck = command.deck(body, header, netlist, cut)
    solver = "KLU" if KLU in deck.split("\n") else "the default solver"
    try:
        ngspice.run(deck, folder, name="startup_sweep.cir", expect=[], osdi=osdi)
    except ngspice.NgspiceError:
        if solver != "KLU":
            raise
        # KLU failed the sweep's first point in 2 of 40 mismatch samples of each cell, so the
        # default solver sweeps again from the same start, in a deck and log of its own
        data.unlink(missing_ok=True)
        solver = "the default solver after KLU failed"
        plain = "\n".join(line for line in deck.split("\n") if line != KLU)
        ngspice.run(plain, folder, name="startup_sweep_default.cir", expect=[], osdi=osdi)
    forced, returned = read_data(data)
    return (equilibria(forced, corrected(forced, returned, pieces)), float(forced.max()),
            solver)


def corrected(forced, returned, pieces):
    """The returned current less the shunts of vbc's pieces that the bench does not take off:
    the deck takes off the shunt of the node vbc alone, and every other piece that the force
    reaches through the wiring draws its own."""
    if pieces < 1:
        raise SweepError("vbc must have one piece or more")
    forced = np.asarray(forced, dtype=float)
    return np.asarray(returned, dtype=float) + (pieces - 1) * forced / SHUNT


def measure(cell, body, netlist, header, folder):
    """The lines to print: every equilibrium by vbc and by vdd - vbc, the count, and the drive
    at the operating point (the lowest vbc) as an analog figure that mismatch moves."""
    found, supply, solver = run(cell, body, netlist, header, folder)
    lines = [f"sweep: solved with {solver}"]
    lines += [f"sweep: equilibrium {index} at vbc = {value:.4f} V, vdd - vbc = "
              f"{supply - value:.4f} V" for index, value in enumerate(found, start=1)]
    lines.append(f"crossings = {len(found)}")
    if found:
        lines.append(f"drive_v = {supply - min(found):.6g}")
    return lines


def main(arguments=None):
    return command.main("sweep", arguments, measure, (SweepError,))


if __name__ == "__main__":
    sys.exit(main())
