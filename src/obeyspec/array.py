# The 1:8 npn13G2 array

import re
from dataclasses import dataclass
from pathlib import Path

from obeyspec.render import render, write_text

CELL = "hbt_array"
RATIO = 8


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Site:
    column: int
    row: int
    role: str


def check_side(side):
    # refuse bool too, since True would pass as the integer 1
    if isinstance(side, bool) or not isinstance(side, int):
        raise ArrayError(f"side must be a whole number of devices, got {side!r}")
    if side < 1:
        raise ArrayError(f"side must be 1 or more devices, got {side}")
    return side


def parse_side(text):
    # take plain ASCII digits only, since int() also reads '1_0' and padded text
    if not isinstance(text, str) or not re.fullmatch(r"-?[0-9]+", text):
        raise ArrayError(f"side must be a whole number of devices, got {text!r}")
    return check_side(int(text))


def sites_across(side):
    return 3 * check_side(side) + 2


def role(side, column, row):
    last = sites_across(side) - 1
    if column in (0, last) or row in (0, last):
        return "dummy"
    unit_column = (column - 1) // side
    unit_row = (row - 1) // side
    return "q1" if (unit_column, unit_row) == (1, 1) else "q2"


def sites(side):
    count = sites_across(side)
    return [Site(column, row, role(side, column, row))
            for row in range(count) for column in range(count)]


def counts(side):
    tally = {"q1": 0, "q2": 0, "dummy": 0}
    for site in sites(side):
        tally[site.role] += 1
    return tally


def centroid(side, which):
    chosen = [site for site in sites(side) if site.role == which]
    if not chosen:
        raise ArrayError(f"no device has the role {which!r}")
    return (sum(site.column for site in chosen) / len(chosen),
            sum(site.row for site in chosen) / len(chosen))


def role_rows(side):
    # bottom row first, as the layout script walks upwards
    count = sites_across(side)
    grid = sites(side)
    return [[grid[row * count + column].role for column in range(count)]
            for row in range(count)]


def views(side, root=".", command=None):
    """The array's views at a side, as text by the path that they are written to."""
    check_side(side)
    command = command or f"obeyspec array --side {side}"
    tally = counts(side)
    values = dict(command=command, side=side, sites=sites_across(side),
                  q1=tally["q1"], q2=tally["q2"], dummies=tally["dummy"],
                  rows=role_rows(side), cell=CELL)
    root = Path(root)
    outputs = {
        root / "xschem" / CELL / f"{CELL}.sch": "hbt_array.sch.j2",
        root / "xschem" / CELL / f"{CELL}.sym": "hbt_array.sym.j2",
        root / "layout" / CELL / "placement.tcl": "hbt_array_placement.tcl.j2",
    }
    return {path: render(template, **values) for path, template in outputs.items()}


def generate(side, root=".", command=None):
    return [write_text(path, text) for path, text in views(side, root, command).items()]
