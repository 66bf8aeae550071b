# The resistor row cell

import re
from fractions import Fraction

from obeyspec.render import render

DUMMY = "dummy"
# every resistor of a reference, in the order of the cell's ports
RESISTORS = ("r1", "r2a", "r2b", "r3", "rsd", "rsa", "rsb", "rsc", "rst", "rc")
DEGENERATION = ("rsd", "rsa", "rsb", "rsc", "rst")
# a centroid may lie this many segment pitches from the centre of its part of the row
LIMIT = 1

# drawing of the cell's schematic and symbol
LINE = 40                  # segments a line
SEGMENT_PITCH = 120
LINE_PITCH = 160
PIN_PITCH = 60
HALF_HEIGHT = 60


class RowError(ValueError):
    pass


# ---------------------------------------------------------------- order

def spread(counts):
    """One run with each resistor spread evenly along it. Each slot takes the resistor that
    is furthest behind its even share, the first named of those equally behind."""
    total = sum(counts.values())
    order = []
    placed = dict.fromkeys(counts, 0)
    rank = {name: index for index, name in enumerate(counts)}
    for slot in range(total):
        name = max(counts, key=lambda key: (counts[key] * (slot + 1) / total - placed[key],
                                            -rank[key]))
        placed[name] += 1
        order.append(name)
    return order


def common_centroid(counts):
    """An order of every segment that mirrors about its centre. Half of each resistor's
    segments are spread along the first half and mirrored into the second. A resistor of odd
    count puts its last segment in the middle, and the resistors with the fewest segments sit
    nearest the centre, since a segment off the centre moves their centroid most."""
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise RowError(f"{name} needs a whole number of segments, 1 or more, got {count!r}")
    half = spread({name: count // 2 for name, count in counts.items() if count // 2})
    odd = sorted((name for name, count in counts.items() if count % 2),
                 key=lambda name: counts[name])
    centre = (len(odd) - 1) / 2
    slots = sorted(range(len(odd)), key=lambda slot: (abs(slot - centre), slot))
    middle = [None] * len(odd)
    for name, slot in zip(odd, slots):
        middle[slot] = name
    return half + middle + half[::-1]


def core_row(counts):
    """Row 1, the core's resistors between a dummy at each end."""
    return [DUMMY] + common_centroid(counts) + [DUMMY]


def mirror_row(degeneration, rc_segments):
    """Row 2, the mirror's degeneration resistors, then Rc after a dummy of its own."""
    row = [DUMMY] + common_centroid(degeneration) + [DUMMY]
    if rc_segments:
        row += ["rc"] * rc_segments + [DUMMY]
    return row


# ---------------------------------------------------------------- centroid check

def offsets(row, names=None):
    """Each resistor's centroid less the centre of its part of the row, in segment pitches,
    exactly. A part is a run of segments between two dummies. The row must begin and end with
    a dummy, hold each resistor in one part only and, where names are given, hold exactly
    those resistors."""
    if not isinstance(row, (list, tuple)):
        raise RowError(f"a row must be a list of names, got {row!r}")
    for entry in row:
        if not isinstance(entry, str) or not re.fullmatch(r"[a-z][a-z0-9]*", entry):
            raise RowError(f"a row holds lower-case names only, got {entry!r}")
    if len(row) < 2 or row[0] != DUMMY or row[-1] != DUMMY:
        raise RowError("a row must begin and end with a dummy")

    # gather the positions of each resistor by its part
    found = {}
    part = 0
    for index, entry in enumerate(row):
        if entry == DUMMY:
            part += 1
            continue
        seen, positions = found.setdefault(entry, (part, []))
        if seen != part:
            raise RowError(f"{entry} lies in two parts of the row")
        positions.append(index)
    if not found:
        raise RowError("the row holds no resistor")
    if names is not None and set(found) != set(names):
        missing = sorted(set(names) - set(found))
        extra = sorted(set(found) - set(names))
        raise RowError(f"the row lacks {missing} and holds {extra} beyond the expected resistors")

    # measure against the centre of each part
    bounds = {}
    part = 0
    for index, entry in enumerate(row):
        if entry == DUMMY:
            part += 1
        else:
            first, last = bounds.get(part, (index, index))
            bounds[part] = (min(first, index), max(last, index))
    result = {}
    for name, (part, positions) in found.items():
        first, last = bounds[part]
        result[name] = Fraction(sum(positions), len(positions)) - Fraction(first + last, 2)
    return result


def off_centre(row, names=None, limit=LIMIT):
    """The resistors whose centroid lies more than limit segment pitches from the centre of
    their part, with the offset of each."""
    return {name: offset for name, offset in offsets(row, names).items() if abs(offset) > limit}


# ---------------------------------------------------------------- the cell

def chains(devices, material):
    """The resistors among the cell's devices, by their name in the row, in port order. Each
    is its end nets and its segments, as (instance name, parameters)."""
    found, symbols = {}, {}
    for name, symbol, nets, params in devices:
        if not symbol.endswith(f"/{material}.sym"):
            continue
        match = re.fullmatch(r"([A-Z][A-Z0-9]*?)(?:_([0-9]+))?", name)
        resistor = match.group(1).lower() if match else None
        if resistor not in RESISTORS:
            raise RowError(f"{name} is no resistor of the row cell")
        found.setdefault(resistor, []).append((int(match.group(2) or 0), name, nets, params))
        symbols[resistor] = symbol
    result = {}
    for resistor in RESISTORS:
        if resistor not in found:
            continue
        segments = sorted(found[resistor])
        if [index for index, *_ in segments] != list(range(len(segments))):
            raise RowError(f"the segments of {resistor} are not numbered from 0 without a gap")
        for (_, name, nets, _), (_, following, next_nets, _) in zip(segments, segments[1:]):
            if nets[1] != next_nets[0]:
                raise RowError(f"{name} and {following} do not join in series")
        result[resistor] = dict(a=segments[0][2][0], b=segments[-1][2][1],
                                segments=[(name, params) for _, name, _, params in segments],
                                symbol=symbols[resistor])
    return result


def check_counts(rows, found, rc_segments):
    """Each resistor takes as many sites in the rows as the schematic has segments of it. Rc
    is one body in the schematic and rc_segments sites in its row."""
    sites = {}
    for row in rows:
        for entry in row:
            if entry != DUMMY:
                sites[entry] = sites.get(entry, 0) + 1
    drawn = {resistor: len(chain["segments"]) for resistor, chain in found.items()}
    if "rc" in drawn:
        drawn["rc"] = rc_segments
    if sites != drawn:
        differ = sorted(name for name in set(sites) | set(drawn)
                        if sites.get(name) != drawn.get(name))
        raise RowError(f"the rows and the schematic differ in the segments of {differ}: "
                       + ", ".join(f"{name} {sites.get(name, 0)} against {drawn.get(name, 0)}"
                                   for name in differ))


def ports(found):
    return [f"{resistor}_{end}" for resistor in found for end in "ab"] + ["vss"]


def pin_offsets(found):
    """Where each port of the symbol lies against its origin. Each resistor is a column with
    its a end on top and its b end below, and vss lies at the right."""
    columns = len(found)
    left = -(columns - 1) * PIN_PITCH // 2
    pins = {}
    for column, resistor in enumerate(found):
        x = left + column * PIN_PITCH
        pins[f"{resistor}_a"] = (x, -HALF_HEIGHT - 20)
        pins[f"{resistor}_b"] = (x, HALF_HEIGHT + 20)
    pins["vss"] = (-left + PIN_PITCH, 0)
    return pins


def symbol(cell, found, command):
    pins = pin_offsets(found)
    half_width = pins["vss"][0] - 20
    return render("res.sym.j2", command=command, cell=cell, half_width=half_width,
                  half_height=HALF_HEIGHT,
                  pins=[(name, *pins[name]) for name in ports(found)])


def schematic(cell, found, command, segment_text):
    """Each resistor as lines of its segments from its a end on the left, LINE segments a
    line. The segments stand upright and every second one is mirrored top to bottom, so that
    the chain runs as a meander with its texts upright. The lines of one resistor join
    through a pair of net labels."""
    rows = []
    y = 0
    for resistor, chain in found.items():
        count = len(chain["segments"])
        first = dict(chain["segments"][0][1])
        title = (f"{resistor}, {count} segments of {segment_text}" if count > 1 else
                 f"{resistor}, one body of w {first['w']}, l {first['l']}")
        items, wires, labels = [], [], []
        for index, (name, params) in enumerate(chain["segments"]):
            line, place = divmod(index, LINE)
            x = place * SEGMENT_PITCH
            row_y = y + line * LINE_PITCH
            mirrored = index % 2
            items.append(dict(name=name, x=x, y=row_y, rotation=2 * mirrored, flip=mirrored,
                              params=params))
            if place:
                # the previous segment's end lies at the bottom after an upright segment
                end_y = row_y + (30 if mirrored else -30)
                wires.append((x - SEGMENT_PITCH, end_y, x, end_y))
            elif line:
                net = f"{resistor}_{index}"
                labels.append((x, row_y - 30, net, 0))
                labels.append(((LINE - 1) * SEGMENT_PITCH, row_y - LINE_PITCH - 30, net, 1))
        last = items[-1]
        rows.append(dict(resistor=resistor, title=title, y=y, symbol=chain["symbol"],
                         segments=items, wires=wires, labels=labels, a=(0, y - 30),
                         b=(last["x"], last["y"] + (-30 if (count - 1) % 2 else 30))))
        y += ((count - 1) // LINE + 1) * LINE_PITCH + 80
    return render("res.sch.j2", command=command, cell=cell, rows=rows, ports=ports(found))


def layout_params(cell, command, material, width_um, segment_um, aspect, array_text, rows,
                  found):
    return render("res_params.tcl.j2", command=command, cell=cell,
                  reference=cell.removesuffix("_res"), material=material, width=f"{width_um:g}",
                  length=f"{segment_um:.4g}", aspect=f"{aspect:.4g}", array_text=array_text,
                  rows=[" ".join(row) for row in rows], resistors=" ".join(found),
                  ports=" ".join(ports(found)))
