# MOS operating points

from dataclasses import dataclass

from obeyspec import kit, ngspice

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PROBES = ("gm", "gds", "cgg", "ids", "cgdol", "cdg")

# gate search: log-domain Newton steps, each at most 0.3 V, from 0.8 V
GATE_START = 0.8
GATE_STEPS = 12
STEP_LIMIT = 0.3

# the least gate width of the hv devices as the sizing draws them
LEAST_WIDTH = 0.3e-6


class MosfetError(ValueError):
    pass


@dataclass(frozen=True)
class Bias:
    """One device to probe: its drain current (forced) or its gate-source voltage (fixed),
    and its source's reverse bias against the bulk, vsb."""
    name: str
    kind: str
    w: float
    l: float
    vds: float
    current: float = None
    vgs: float = None
    vsb: float = 0.0


@dataclass(frozen=True)
class Point:
    name: str
    vgs: float
    ids: float
    gm: float
    gds: float
    cgg: float
    cgd: float = 0.0
    # the drain's charge against the gate, -dQd/dVg: in saturation the drain's current
    # answers a gate step at once with s cdg of the wrong sign, a right-half-plane zero at
    # gm / cdg that matters on long gates
    cdg: float = 0.0

    @property
    def gm_over_id(self):
        return self.gm / self.ids


def check(bias):
    if bias.kind not in MODELS:
        raise MosfetError(f"{bias.name}: kind must be nmos or pmos, got {bias.kind!r}")
    if bias.w <= 0 or bias.l <= 0 or bias.vds <= 0:
        raise MosfetError(f"{bias.name}: w, l and vds must be positive")
    if (bias.current is None) == (bias.vgs is None):
        raise MosfetError(f"{bias.name}: give either a current or a gate voltage")
    if bias.current is not None and bias.current <= 0:
        raise MosfetError(f"{bias.name}: the current must be positive")
    if bias.vsb < 0:
        raise MosfetError(f"{bias.name}: vsb must be 0 or more, since the bulk junction "
                          "must not conduct")
    return bias


def deck(kit_root, corner, temp_c, biases, title="MOS operating points"):
    """Each device sits alone with its source on ground and its bulk there too, or vsb
    beyond it, written with negative voltages for PMOS. The gate of a current bias is found
    in .control by Newton steps on ln(ids), which hold in weak and strong inversion alike."""
    lines = [f"* {title} at {corner}, {temp_c} C"]
    lines += kit.corner_lines(kit_root, corner)
    for index, bias in enumerate(biases):
        check(bias)
        sign = 1 if bias.kind == "nmos" else -1
        start = bias.vgs if bias.vgs is not None else GATE_START
        lines.append(f"* {bias.name}")
        lines.append(f"Vd{index} d{index} 0 {sign * bias.vds:.6e}")
        lines.append(f"Vg{index} g{index} 0 {sign * start:.6e}")
        bulk = "0"
        if bias.vsb:
            bulk = f"b{index}"
            lines.append(f"Vb{index} {bulk} 0 {-sign * bias.vsb:.6e}")
        lines.append(f"XM{index} d{index} g{index} 0 {bulk} {MODELS[bias.kind]} "
                     f"w={bias.w:.4e} l={bias.l:.4e} ng=1 m=1")
    lines += [".control", "set num_threads=1", f"option temp={temp_c}"]

    # step every servoed gate together, since the devices do not interact
    servoed = [(index, bias) for index, bias in enumerate(biases) if bias.current is not None]
    if servoed:
        lines.append(f"repeat {GATE_STEPS}")
        lines.append("op")
        for index, bias in servoed:
            sign = 1 if bias.kind == "nmos" else -1
            device = f"@n.xm{index}.n{MODELS[bias.kind]}"
            lines += [
                f"let ids{index} = abs({device}[ids])",
                f"let step{index} = ln({bias.current:.6e} / ids{index}) * ids{index} / {device}[gm]",
                f"if step{index} > {STEP_LIMIT}",
                f"let step{index} = {STEP_LIMIT}",
                "end",
                f"if step{index} < -{STEP_LIMIT}",
                f"let step{index} = -{STEP_LIMIT}",
                "end",
                f"let gate{index} = abs(v(g{index})) + step{index}",
                f"alter Vg{index} dc = {sign} * gate{index}",
            ]
        lines.append("end")
    lines.append("op")
    for index, bias in enumerate(biases):
        device = f"n.xm{index}.n{MODELS[bias.kind]}"
        lines.append(f"echo \"vgs_{index} = $&v(g{index})\"")
        for name in PROBES:
            lines.append(f"echo \"{name}_{index} = $&@{device}[{name}]\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe(kit_root, corner, temp_c, biases, folder):
    """Operating points of every bias at one corner and temperature."""
    biases = list(biases)
    text = deck(kit_root, corner, temp_c, biases)
    expect = [f"{probe}_{index}" for index in range(len(biases)) for probe in PROBES]
    values = ngspice.run(text, folder, name=f"mos_{corner}_{temp_c}.cir", expect=expect,
                         osdi=kit.osdi_files(kit_root))
    points = {}
    for index, bias in enumerate(biases):
        points[bias.name] = Point(name=bias.name, vgs=abs(values[f"vgs_{index}"]),
                                  ids=abs(values[f"ids_{index}"]), gm=values[f"gm_{index}"],
                                  gds=values[f"gds_{index}"], cgg=values[f"cgg_{index}"],
                                  cgd=values[f"cgdol_{index}"], cdg=values[f"cdg_{index}"])
        if bias.current is not None:
            error = abs(points[bias.name].ids / bias.current - 1)
            if error > 1e-3:
                raise MosfetError(f"{bias.name}: the probe reached {points[bias.name].ids:.4e} A "
                                  f"instead of {bias.current:.4e} A at {corner}, {temp_c} C")
    return points


def by_density(current, density, length, least_width=LEAST_WIDTH):
    """W and L for a current at a current per square: W/L = I / density on the given gate,
    or at the least width on a longer gate where the width would fall below it."""
    if not (current > 0 and density > 0 and length > 0):
        raise MosfetError(f"a size needs a positive current, density and length, not "
                          f"{current!r}, {density!r} and {length!r}")
    squares = current / density
    width = squares * length
    if width >= least_width:
        return (round(width * 1e8) / 1e8, length)
    return (least_width, round(least_width / squares * 1e8) / 1e8)


def narrow(current, density):
    """A device of the least width whose gate length gives W/L = I / density."""
    return by_density(current, density, LEAST_WIDTH * 1e-3)
