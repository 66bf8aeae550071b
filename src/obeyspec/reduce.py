# Reduced RC netlist

import re
import sys
from collections import defaultdict
from pathlib import Path

from obeyspec import command
from obeyspec.command import net

# instance settings that a drawing cannot carry, copied from the schematic's device on the same nets
CARRIED = ("selft",)


class ReductionError(Exception):
    pass


def number(text, where):
    """A SPICE value with an optional scale suffix; error names the line."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15, "a": 1e-18}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not found:
        raise ReductionError(f"{where}: {text!r} is no value")
    return float(found[1]) * scales.get(found[2], 1.0)


def parse(text, cell):
    """The ports and element lines of the cell's subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start, end = command.span(joined, cell, ReductionError)
    ports = joined[start].split()[2:]
    elements = []
    for line in joined[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] not in "XxRrCc":
            raise ReductionError(f"{words[0]}: only devices, resistors and capacitors can be reduced")
        elements.append(words)
    return ports, elements


def device_parts(words):
    """Nodes, model and parameters of a device line."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise ReductionError(f"{words[0]}: a device line needs nodes and a model")
    return plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]


def carried_settings(schematic, cell):
    """The CARRIED settings of the schematic's devices, by model and nets."""
    _, elements = parse(schematic, cell)
    settings = defaultdict(set)
    for words in elements:
        if words[0][0] not in "Xx":
            continue
        nodes, model, parameters = device_parts(words)
        kept = tuple(sorted(word.lower() for word in parameters
                            if word.split("=")[0].lower() in CARRIED))
        settings[model.lower(), tuple(nodes)].add(kept)
    return settings


class Nodes:
    """Pieces joined by shorted resistors; a port or a net's plain name stands for its group."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def rank(self, node):
        return (node not in self.ports, "__" in node, node)

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            first, second = sorted((a, b), key=self.rank)
            self.parent[second] = first


def reduce(text, schematic, cell, ohms, farads, ground="vss"):
    """The cell's netlist with every wiring resistor below ohms shorted, the coupling capacitors
    of every two nets coupled by less than farads in all lumped to ground at both ends,
    devices whose every pin lies on one net dropped, and the CARRIED settings copied from the
    schematic. Returns the text and a dict of counts."""
    if ohms < 0 or farads < 0:
        raise ReductionError("the thresholds must not be negative")
    ports, elements = parse(text, cell)
    if ground not in ports:
        raise ReductionError(f"the subcircuit {cell} has no port {ground}")
    settings = carried_settings(schematic, cell)
    nodes = Nodes(ports)
    counts = defaultdict(int)

    # short the small resistors of each net
    resistors, capacitors, devices = [], [], []
    for words in elements:
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) < 4:
                raise ReductionError(f"{words[0]}: a {kind} line needs two nodes and a value")
            value = number(words[3], words[0])
            (resistors if kind == "R" else capacitors).append((words[0], words[1], words[2], value))
        else:
            devices.append(words)
    for name, a, b, value in resistors:
        if b == "0" and value >= 1e12:
            continue
        if net(a) != net(b):
            raise ReductionError(f"{name} joins two nets, {a} and {b}")
        if value < ohms:
            nodes.join(a, b)
            counts["resistors shorted"] += 1

    # drop shorted dummies and copy the carried settings
    lines = []
    for words in devices:
        pins, model, parameters = device_parts(words)
        if len({net(pin) for pin in pins}) == 1:
            counts["devices dropped, every pin on one net"] += 1
            continue
        found = settings.get((model.lower(), tuple(net(pin) for pin in pins)), {()})
        if len(found) > 1:
            raise ReductionError(f"{words[0]}: the schematic's devices {model} on "
                                 f"{' '.join(net(pin) for pin in pins)} differ in "
                                 f"{', '.join(CARRIED)}")
        extra = [word for word in next(iter(found))
                 if word.split("=")[0] not in {p.split("=")[0].lower() for p in parameters}]
        counts["settings copied"] += bool(extra)
        lines.append(" ".join([words[0], *(nodes.find(pin) for pin in pins), model,
                               *parameters, *extra]))

    # keep the resistors that remain
    for name, a, b, value in resistors:
        a, b = nodes.find(a), nodes.find(b)
        if a != b:
            lines.append(f"{name} {a} {b} {value:.6g}")
            counts["resistors"] += value < 1e12

    # lump the couplings of each pair of nets whose whole is small, then merge parallel capacitors
    pairs = defaultdict(float)
    for name, a, b, value in capacitors:
        pairs[frozenset((net(a), net(b)))] += value
    summed = defaultdict(float)
    for name, a, b, value in capacitors:
        a, b = nodes.find(a), nodes.find(b)
        grounded = {net(a), net(b)} & {ground, "0"}
        if not grounded and net(a) != net(b) and pairs[frozenset((net(a), net(b)))] < farads:
            summed[tuple(sorted((a, ground)))] += value
            summed[tuple(sorted((b, ground)))] += value
            counts["couplings lumped"] += 1
        elif a != b:
            summed[tuple(sorted((a, b)))] += value
    for index, ((a, b), value) in enumerate(sorted(summed.items())):
        lines.append(f"Cr{index} {a} {b} {value:.6g}")
    counts["capacitors"] = len(summed)
    counts["couplings"] = sum(1 for a, b in summed if ground not in (a, b) and "0" not in (a, b)
                              and net(a) != net(b))
    head = (f"* {cell}, reduced by obeyspec reduce from an RC extraction: wiring resistors below "
            f"{ohms:g} ohm shorted, nets coupled by less than {farads:g} F lumped to {ground}")
    body = [head, f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""]
    return "\n".join(body), dict(counts)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 6:
        print("usage: python -m obeyspec.reduce CELL EXTRACTED SCHEMATIC OUT OHMS FARADS",
              file=sys.stderr)
        return 2
    cell, extracted, schematic, out, ohms, farads = arguments
    try:
        text, counts = reduce(Path(extracted).read_text(), Path(schematic).read_text(), cell,
                              number(ohms, "OHMS"), number(farads, "FARADS"))
    except (OSError, ReductionError) as error:
        print(f"obeyspec.reduce: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    for key, value in sorted(counts.items()):
        print(f"{key}: {value}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
