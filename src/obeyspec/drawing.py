# The top schematic of a reference

from obeyspec.render import render


class DrawingError(ValueError):
    pass


# pins of each symbol against its origin, unrotated, in netlist order, each with the side of
# the symbol that it leaves by
UP, DOWN, LEFT, RIGHT = (0, -1), (0, 1), (-1, 0), (1, 0)
PINS = {
    "sg13_hv_pmos": (("d", 20, 30, DOWN), ("g", -20, 0, LEFT), ("s", 20, -30, UP),
                     ("b", 20, 0, RIGHT)),
    "sg13_hv_nmos": (("d", 20, -30, UP), ("g", -20, 0, LEFT), ("s", 20, 30, DOWN),
                     ("b", 20, 0, RIGHT)),
    "npn13G2": (("c", 20, -30, UP), ("b", -20, 0, LEFT), ("e", 20, 30, DOWN),
                ("s", 20, 0, RIGHT)),
    "cap_cmim": (("top", 0, -30, UP), ("bottom", 0, 30, DOWN)),
    "hbt_array": (("va", -80, -20, LEFT), ("vq2", -80, 20, LEFT), ("vss", 0, 60, DOWN)),
}

# Where each device sits, as x, y, rotation and flip. The mirror row runs along the top with
# its cascodes below, the core and the resistor row cell under them, the amplifier and the
# tail filter to the right, and the start-up and the PTAT copy beyond.
PLACES = {
    "MPD": (0, 0, 0, 0), "MPA": (240, 0, 0, 0), "MPB": (480, 0, 0, 0),
    "MPC": (720, 0, 0, 0), "MPT": (960, 0, 0, 0),
    "MCD": (0, 160, 0, 0), "MCA": (240, 160, 0, 0), "MCB": (480, 160, 0, 0),
    "MCC": (720, 160, 0, 0),
    "MRF": (1160, 0, 0, 0), "CF": (1300, 0, 2, 0), "MFC": (1280, 130, 0, 0),
    "XARR": (340, 420, 0, 0), "XRES": (440, 700, 0, 0),
    "MP1": (900, 200, 0, 0), "MP2": (1100, 200, 0, 1),
    "MN3": (940, 360, 0, 1), "MN4": (1060, 360, 0, 0),
    "MN5": (1240, 360, 0, 0), "CC": (1380, 360, 0, 0),
    "MPP": (1560, 0, 0, 0), "MNC": (1560, 160, 0, 0), "Q3": (1560, 320, 0, 0),
    "QB": (1720, 320, 0, 0),
    "MPQ": (1800, 0, 0, 0), "MNQ": (1840, 160, 0, 1), "MNS": (1960, 160, 0, 0),
    "MPW": (1960, 0, 0, 0), "MSU": (2160, 160, 0, 0), "MSV": (2160, 0, 0, 0),
}
# devices that a cell may leave out: the balancing devices, where the model chooses none
OPTIONAL = {"QB"}

# Wires between neighbours, each a path of points. A point is (device, pin) or (x, y), and
# paths meet only at their ends.
STACKS = [[("MP" + unit, "d"), ("MC" + unit, "s")] for unit in "DABC"]
BULK_ON_SOURCE = [[(name, "b"), (name, "s")]
                  for name in ("MCD", "MCA", "MCB", "MCC", "MP1", "MP2", "MN3", "MN4", "MN5",
                               "MNQ", "MNS", "MSU", "MFC")]
WIRES = STACKS + BULK_ON_SOURCE + [
    # the tail to the pair
    [("MPT", "d"), (980, 120)], [(920, 120), (980, 120)], [(980, 120), (1080, 120)],
    [(920, 120), ("MP1", "s")], [(1080, 120), ("MP2", "s")],
    # the pair's drains to the load, the load's diode and the second stage's gate
    [("MP1", "d"), (920, 290)], [(920, 290), ("MN3", "d")],
    [("MN3", "g"), (960, 290), (920, 290)], [("MN3", "g"), ("MN4", "g")],
    [("MP2", "d"), (1080, 290)], [(1080, 290), ("MN4", "d")],
    [(1080, 290), (1180, 290), (1180, 360), ("MN5", "g")],
    # the tail filter
    [("MRF", "d"), (1180, 60), (1300, 60), ("CF", "top")], [("MFC", "d"), (1300, 60)],
    # the core
    [("MCA", "d"), ("XARR", "va")],
    # the PTAT copy
    [("MPP", "d"), ("MNC", "d")], [("MNC", "s"), ("Q3", "c")], [("Q3", "s"), ("Q3", "e")],
    # the sense path and the start-up
    [("MPQ", "d"), (1820, 100)], [(1820, 100), ("MNQ", "d")],
    [("MNQ", "g"), (1860, 100), (1820, 100)], [("MNQ", "g"), ("MNS", "g")],
    [("MPW", "d"), (1980, 80)], [(1980, 80), ("MNS", "d")],
    [(1980, 80), (2100, 80)], [(2100, 80), (2100, 160), ("MSU", "g")],
    [(2100, 80), (2100, 0), ("MSV", "g")],
]

TEXTS = [
    ("mirror row, cascodes and the tail's filter", -20, -130),
    ("core", 180, 300),
    ("amplifier and compensation", 900, 450),
    ("PTAT copy, sense path and start-up", 1540, -130),
    ("resistor row", 100, 560),
]
PORT_PLACE = (-300, 0, 40)     # x, first y and pitch of the port pins


def transform(dx, dy, rotation, flip):
    """A pin's place against the origin after xschem's flip, then its rotation."""
    if flip:
        dx = -dx
    return {0: (dx, dy), 1: (-dy, dx), 2: (-dx, -dy), 3: (dy, -dx)}[rotation]


def place(name):
    key = name.split("[")[0]
    if key not in PLACES:
        raise DrawingError(f"the top schematic has no place for {name}")
    return PLACES[key]


def pins_of(device, extra_pins):
    """Every pin of a device as name to (x, y, net, side)."""
    name, symbol, nets, params = device
    model = dict(params).get("model") or symbol.rsplit("/", 1)[-1].removesuffix(".sym")
    offsets = extra_pins.get(model) or PINS.get(model)
    if offsets is None:
        raise DrawingError(f"the top schematic knows no pins of {symbol}")
    if len(offsets) != len(nets):
        raise DrawingError(f"{name} has {len(nets)} nets for {len(offsets)} pins")
    x, y, rotation, flip = place(name)
    result = {}
    for (pin, dx, dy, side), net in zip(offsets, nets):
        px, py = transform(dx, dy, rotation, flip)
        result[pin] = (x + px, y + py, net, transform(*side, rotation, flip))
    return result


def inside(point, segment):
    """Whether a point lies on a segment short of its ends."""
    (x, y), (x1, y1, x2, y2) = point, segment
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


def connect(pins, paths):
    """The wire segments and the groups of pins that they join. Every net is checked, and a
    pin or a wire's end in the middle of another wire is refused, since the drawing must
    say the same to a reader as to the netlister."""
    segments = []
    for path in paths:
        points = []
        for point in path:
            if isinstance(point[0], str):
                device, pin = point
                if device not in pins or pin not in pins[device]:
                    raise DrawingError(f"a wire ends on {device} {pin}, which is not drawn")
                points.append(pins[device][pin][:2])
            else:
                points.append(tuple(point))
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise DrawingError(f"the wire from {x1},{y1} to {x2},{y2} is not straight")
            segments.append((x1, y1, x2, y2))

    # check that paths meet only at their ends
    ends = {(x, y) for x1, y1, x2, y2 in segments for x, y in ((x1, y1), (x2, y2))}
    spots = ends | {pin[:2] for device in pins.values() for pin in device.values()}
    for spot in spots:
        for segment in segments:
            if inside(spot, segment):
                raise DrawingError(f"{spot} lies inside the wire {segment}")

    # join the spots that the wires join
    parent = {spot: spot for spot in spots}

    def root(spot):
        while parent[spot] != spot:
            parent[spot] = parent[parent[spot]]
            spot = parent[spot]
        return spot

    for x1, y1, x2, y2 in segments:
        parent[root((x1, y1))] = root((x2, y2))
    groups = {}
    for device, device_pins in pins.items():
        for pin, (x, y, net, side) in device_pins.items():
            groups.setdefault(root((x, y)), []).append((device, pin, x, y, net, side))
    for members in groups.values():
        nets = {member[4] for member in members}
        if len(nets) != 1:
            raise DrawingError(f"a wire joins the nets {sorted(nets)}")
    return segments, list(groups.values())


def label(members, wired):
    """A net label on one pin of a group, pointing out of its side of the symbol. A pin
    without a wire is taken first. A label beside a wire runs across it, away from the
    device's origin."""
    device, _, x, y, net, side = next((member for member in members
                                       if member[2:4] not in wired), members[0])
    if (x, y) in wired:
        side = RIGHT if x >= place(device)[0] else LEFT
    if side == UP:
        return dict(x=x, y=y, rotation=3, flip=1, net=net)
    if side == DOWN:
        return dict(x=x, y=y, rotation=1, flip=1, net=net)
    return dict(x=x, y=y, rotation=0, flip=int(side == RIGHT), net=net)


def schematic(name, devices, extra_pins, ports, title, facts, command):
    """The top schematic: each device at its place, wires between neighbours and one net
    label on every group of joined pins."""
    pins = {}
    for device in devices:
        key = device[0].split("[")[0]
        if key in pins:
            raise DrawingError(f"{key} is drawn twice")
        pins[key] = pins_of(device, extra_pins)
    missing = sorted(set(PLACES) - set(pins) - OPTIONAL)
    if missing:
        raise DrawingError(f"the top schematic places {missing}, which the cell lacks")
    segments, groups = connect(pins, WIRES)
    wired = {point for x1, y1, x2, y2 in segments for point in ((x1, y1), (x2, y2))}
    labels = [label(members, wired) for members in groups]
    placed = []
    for device_name, symbol, _, params in devices:
        x, y, rotation, flip = place(device_name)
        placed.append(dict(name=device_name, symbol=symbol, x=x, y=y, rotation=rotation,
                           flip=flip, params=params))
    port_x, port_y, pitch = PORT_PLACE
    return render("ref.sch.j2", command=command, name=name, title=title, facts=facts,
                  texts=TEXTS, ports=[(port, symbol, port_x, port_y + index * pitch)
                                      for index, (port, symbol) in enumerate(ports)],
                  devices=placed, wires=segments, labels=labels)
