# Flat device list of an xschem netlist

from collections import Counter
from dataclasses import dataclass

# terminals of each kit device that the references use
KIT_PINS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "npn13G2": 4, "cap_cmim": 2, "rppd": 3,
            "rhigh": 3}
RESISTORS = ("rppd", "rhigh")


class FlattenError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    params: tuple


@dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    instances: tuple      # (name, nets, model, params)


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise FlattenError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def parse(text):
    """Every subcircuit of the netlist by name."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FlattenError(f"line {number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise FlattenError(f"line {number}: .subckt without a name")
            if words[1] in subcircuits:
                raise FlattenError(f"line {number}: {words[1]} is defined twice")
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise FlattenError(f"line {number}: .ends outside a subcircuit")
            subcircuits[current[0]] = Subcircuit(current[1], tuple(current[2]))
            current = None
        elif keyword == ".end":
            break
        elif keyword[0] == "x":
            if current is None:
                raise FlattenError(f"line {number}: {words[0]} lies outside a subcircuit")
            current[2].append(instance(number, words))
        else:
            raise FlattenError(f"line {number}: {words[0]} is neither a subcircuit call nor "
                               f"a line that the flattener knows")
    if current is not None:
        raise FlattenError(f"{current[0]} has no .ends")
    return subcircuits


def instance(number, words):
    """One call as its name, nets, model and parameters, in that order on the line."""
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[first:]):
        raise FlattenError(f"line {number}: {words[0]} has a parameter before its model")
    plain = words[1:first]
    if len(plain) < 2:
        raise FlattenError(f"line {number}: {words[0]} needs nets and a model")
    pairs = []
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise FlattenError(f"line {number}: {words[0]} has a garbled parameter {word!r}")
        pairs.append((key.lower(), value))
    return words[0], tuple(plain[:-1]), plain[-1], tuple(sorted(pairs))


def flatten(text, top):
    """Every kit device below the subcircuit top, with nets named from the top. A net inside
    an instance is named by the instance's path, as XRES/net1."""
    subcircuits = parse(text)
    if top not in subcircuits:
        raise FlattenError(f"the netlist holds no subcircuit {top}")
    devices = []

    def expand(name, path, nets, stack):
        if name in stack:
            raise FlattenError(f"{name} calls itself through {' '.join(stack)}")
        body = subcircuits[name]
        local = dict(zip(body.ports, nets))
        for instance_name, instance_nets, model, params in body.instances:
            joined = tuple(local.get(net, f"{path}{net}") for net in instance_nets)
            here = f"{path}{instance_name}"
            if model in subcircuits:
                ports = subcircuits[model].ports
                if len(ports) != len(joined):
                    raise FlattenError(f"{here} joins {len(joined)} nets to {model}, which "
                                       f"has {len(ports)} ports")
                if params:
                    raise FlattenError(f"{here} passes parameters to {model}")
                expand(model, f"{here}/", joined, stack + (name,))
            elif model in KIT_PINS:
                if KIT_PINS[model] != len(joined):
                    raise FlattenError(f"{here} joins {len(joined)} nets to {model}, which "
                                       f"has {KIT_PINS[model]} terminals")
                devices.append(Device(here, model, joined, params))
            else:
                raise FlattenError(f"{here} calls {model}, which is neither a subcircuit "
                                   f"of the netlist nor a kit device")

    expand(top, "", subcircuits[top].ports, ())
    if not devices:
        raise FlattenError(f"{top} holds no device")
    return devices


def signature(devices, ports):
    """The devices as a count of what each is and joins, with every series chain of
    resistor segments taken as one entry: its two end nets and its segments in order from
    the lesser end. A net inside a chain joins exactly two resistor ends and nothing else and
    is no port, so its name does not count."""
    ends = Counter()
    others = Counter()
    for device in devices:
        if device.model in RESISTORS:
            ends.update(device.nets[:2])
            others.update(device.nets[2:])
        else:
            others.update(device.nets)
    inner = {net for net, count in ends.items()
             if count == 2 and not others[net] and net not in ports}

    # walk each chain from one of its outer ends
    resistors = [device for device in devices if device.model in RESISTORS]
    by_net = {}
    for device in resistors:
        for net in device.nets[:2]:
            by_net.setdefault(net, []).append(device)
    used = set()
    entries = Counter()
    for device in resistors:
        if device.path in used or not (device.nets[0] not in inner or
                                       device.nets[1] not in inner):
            continue
        start = device.nets[0] if device.nets[0] not in inner else device.nets[1]
        segments, net, current = [], start, device
        while True:
            used.add(current.path)
            far = current.nets[1] if current.nets[0] == net else current.nets[0]
            segments.append((current.model, current.nets[2:], current.params))
            if far not in inner:
                break
            current = next((other for other in by_net[far] if other.path != current.path),
                           None)
            if current is None:
                raise FlattenError(f"a resistor segment has both ends on {far}")
            net = far
        forward = (start, far, tuple(segments))
        backward = (far, start, tuple(reversed(segments)))
        entries[("chain",) + min(forward, backward)] += 1
    if len(used) != len(resistors):
        raise FlattenError("a loop of resistor segments joins no other net")
    for device in devices:
        if device.model not in RESISTORS:
            entries[(device.model, device.nets, device.params)] += 1
    return entries


def netlist_signature(text, top):
    """The signature of the subcircuit top of a netlist, with top's ports kept by name."""
    return signature(flatten(text, top), set(parse(text)[top].ports))
