# Bench decks of the reference

from dataclasses import dataclass
from pathlib import Path

from obeyspec import sweep
from obeyspec.render import render, write_text

BENCHES = ("op", "tc", "psrr", "startup", "startup_cycle", "line", "noise", "loop",
           "startup_sweep")
PORTS = "vdd 0 vref vbp vbpp"
# the guard's window around the specification's vref, as a share of it
GUARD = (5 / 6, 7 / 6)
# time simulated after the supply ramp ends, as a multiple of the start-up row's limit
WINDOW_LIMITS = 3
# The share of vref by which the operating point that a small-signal bench solves after the
# walk may differ from the walk's last point, at the same temperature and supply; a wider
# gap means another state (the false states lay near 0.30 and 0.46 V), so no figure is printed
REPEAT = 2e-3
# The start-up transient's longest time step is its length over this count. Nearly every
# run's points are set by that step, not by the error control, so the count sets the run's
# time. Over the 88 runs of pmu's startup rows after extraction, 1000 in place of 4000 cut
# the runs' time from 1940 to 907 s and moved no settle time by more than 0.69 us, which CI's
# bound of 60 minutes needed (README, "The start-up bench's time step").
STARTUP_POINTS = 1000


@dataclass(frozen=True)
class Bounds:
    """Every figure of a deck that comes from the specification, through the design file:
    vref and the least vdd - vbpp that shows diode current (V), the supply's ends (V), the
    temperatures (C), the PSRR frequency and the noise band (Hz), the start-up band (%) and
    the time simulated after the supply ramp, and the power cycle's time at the supply before
    its fall and the fall itself (s)."""
    vref: float
    headroom: float
    vdd_min: float
    vdd_max: float
    temp_min: float
    temp_nominal: float
    temp_max: float
    psrr_hz: float
    noise_band: tuple
    band_pct: float
    window: float
    powered: float
    fall: float

    def render_values(self):
        """The values that the templates take, formatted as the decks print them."""
        return dict(guard_low=f"{self.vref * GUARD[0]:.4g}",
                    guard_high=f"{self.vref * GUARD[1]:.4g}",
                    headroom=f"{self.headroom:.4g}", vdd_min=f"{self.vdd_min:g}",
                    vdd_max=f"{self.vdd_max:g}", temp_min=f"{self.temp_min:g}",
                    temp_nominal=f"{self.temp_nominal:g}", temp_max=f"{self.temp_max:g}",
                    temp_next=f"{self.temp_nominal + 1:g}",
                    temp_span=f"{self.temp_max - self.temp_min:g}",
                    psrr_hz=f"{self.psrr_hz:g}", noise_low=f"{self.noise_band[0]:g}",
                    noise_high=f"{self.noise_band[1]:g}", band_pct=f"{self.band_pct:g}",
                    band=f"{self.band_pct / 100:g}", window=f"{self.window:g}",
                    powered=f"{self.powered:g}", fall=f"{self.fall:g}")


def bounds(design):
    """The bounds of the design's decks, from its [bench] table."""
    bench = design.values["bench"]
    return Bounds(vref=bench["vref_v"], headroom=bench["headroom_v"],
                  vdd_min=bench["vdd_min_v"], vdd_max=bench["vdd_max_v"],
                  temp_min=bench["temp_min_c"], temp_nominal=bench["temp_nominal_c"],
                  temp_max=bench["temp_max_c"], psrr_hz=bench["psrr_hz"],
                  noise_band=tuple(bench["noise_band_hz"]), band_pct=bench["band_pct"],
                  window=WINDOW_LIMITS * bench["startup_limit_s"],
                  powered=bench["startup_limit_s"], fall=bench["fall_s"])


def nodeset(values, inner="xdut.", loop=False):
    """The starting values from the design's [nodeset] table, as (parameter, node, value).
    Nodes that follow the supply are written as drops below {vdd}."""
    first = "loop_out" if loop else f"{inner}vo1"
    return [("start_vbp", "vbp", f"{{vdd - {values['vbp_below_vdd_v']:.4f}}}"),
            ("start_vbt", f"{inner}vbt", f"{{vdd - {values['vbp_below_vdd_v']:.4f}}}"),
            ("start_vbc", f"{inner}vbc", f"{{vdd - {values['vbc_below_vdd_v']:.4f}}}"),
            ("start_vbpp", "vbpp", f"{{vdd - {values['vbpp_below_vdd_v']:.4f}}}"),
            ("start_vo1", first, f"{values['vo1_v']:.4f}"),
            ("start_d1", f"{inner}d1", f"{values['d1_v']:.4f}"),
            ("start_tail", f"{inner}tail", f"{values['tail_v']:.4f}"),
            ("start_va", f"{inner}va", f"{values['va_v']:.4f}"),
            ("start_vb", f"{inner}vb", f"{values['vb_v']:.4f}"),
            ("start_vq2", f"{inner}vq2", f"{values['vq2_v']:.4f}"),
            ("start_vref", "vref", f"{values['vref_v']:.4f}")]


def bias_load(design):
    """The bias cell's estimated load on vbp: its mirror units, gates on vbp, drains into a
    resistor that stands for the rest of the cell."""
    units = design.values["compensation"]["bias_units_on_vbp"]
    width, length = design.values["devices"]["unit"]
    lines = [f"XLOAD{index} bias_load vbp vdd vdd sg13_hv_pmos w={width * 1e6:g}u "
             f"l={length * 1e6:g}u ng=1 m=1" for index in range(units)]
    lines.append("RLOAD bias_load 0 100k")
    return "\n".join(lines)


def deck(name, cell, command, dut, nodes, limits, load=""):
    """One bench deck; dut holds the lines that place the circuit under test, nodes the
    starting values as (parameter, node, value) and limits the deck's Bounds."""
    if name not in BENCHES:
        raise ValueError(f"no bench named {name!r}; the benches are {', '.join(BENCHES)}")
    return render(f"bench_{name}.sp.j2", cell=cell, command=command, dut=dut,
                  nodes=nodes, load=load, step=f"{1 / sweep.STEPS:g}", points=STARTUP_POINTS,
                  repeat=f"{REPEAT:g}",
                  data=sweep.DATA, shunt=f"{sweep.SHUNT:g}", **limits.render_values())


def decks(design, command):
    """Every bench of the reference, by file name."""
    cell = design.name
    values = design.values["nodeset"]
    limits = bounds(design)
    dut = f"Xdut {PORTS} {cell}"
    texts = {}
    for name in BENCHES:
        if name == "loop":
            texts[name] = deck(name, cell, command, f"Xdut {PORTS} loop_out loop_in {cell}_loop",
                               nodeset(values, loop=True), limits, load=bias_load(design))
        elif name == "startup_sweep":
            texts[name] = deck(name, cell, command, f"Xdut {PORTS} vbc {cell}_sweep", [],
                               limits, load=bias_load(design))
        else:
            texts[name] = deck(name, cell, command, dut, nodeset(values), limits)
    return texts


def write(design, root, command):
    folder = Path(root) / "benches" / design.name
    return [write_text(folder / f"{name}.sp", text)
            for name, text in decks(design, command).items()]
