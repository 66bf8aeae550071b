# Sizing of the current-mode reference

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from obeyspec import (amplifier, array, bandgap, characterise, core, kit, leakage, mosfet,
                      ngspice, resistor_row, spread, startup)
from obeyspec.mosfet import by_density, narrow

# shares of the specification's rows that the sizing aims at
SUPPLY_SHARE = 0.9         # of the supply current row, at the fast corner
# a sigma from 40 samples itself spreads by about 11 %, so the block aims 15 % below the row
SAMPLING_SHARE = 0.85
ARRAY_SHARE = 0.82         # of the block's spread target, the array alone
OFFSET_SHARE = 0.35        # the amplifier's offset
MIRROR_SHARE = 0.176       # each mirror pair
# the loop gain's shares: of the spread row's 3-sigma and of the TC row, the error that a
# finite DC gain leaves in vref; of the PSRR row, the estimate's agreement with the bench
LOOP_ERROR_SHARE = 0.1
PSRR_GUARD = 6.0           # dB
MARGIN_TARGET = 45.0       # degrees
# The loop bench on the schematic read 14 to 16 degrees less margin than the model at
# -40 C (2026-12-25), so the model must keep this much above the target.
MARGIN_GUARD = 22.0
# The start-up estimate agrees with the startup bench within 20 % (pmu and the sensor,
# 2026-12-26), so at every condition it must lie within STARTUP_SHARE of the row. Where it
# does not, the tail filter's PMOS is drawn faster and the reference sized again, at most
# STARTUP_STEPS times. The kick is no such knob: on pmu's schematic a kick four times
# stronger left the startup bench 1.3 us slower at slow, held, 1 us ramp, 125 C, 3.0 V,
# while a filter four times faster took it from 44.2 to 20.6 us (README, "The start-up
# estimate").
STARTUP_SHARE = 0.8
STARTUP_STEPS = 3
STARTUP_STEP_LIMIT = 4.0   # the most that one step speeds the filter up
VCE_LIMIT = 1.0            # V, every npn13G2, below the model's fitted range

# facts of the array and its devices
DENSITY_MIN = 40e-9        # Q1 device current at the hottest temperature, where the 1 uA fit holds
DEVICE_CURRENT_LEAST = 4e-9   # the lowest density of the array's study
REFIT_STEP = 15.0          # C, between the temperatures of an in-circuit fit
LARGEST_SIDE = 9
Q3_DEVICES = 3             # Q3's current follows Q1's by this device count
HBT_CAP = 2.2e-15          # emitter junction capacitance of one npn13G2 at these currents
SITE = (5.8e-6, 6.21e-6)   # array device pitch as drawn
EMITTER_PITCH = 1.85e-6    # the kit's spacing of the emitters of one npn13G2
# a balancing device's capacitance on va at zero bias: the card's collector-substrate
# (9.5 fF) and base-collector (3.8 fF inner, 5.9 fF outer) junctions at 10 emitters, since
# its base is on vss
BALANCING_CAP = 19e-15

# mirror: each unit drops DEGENERATION across its resistor, and its gate runs at one
# inversion level; the gate length is chosen for the pair's matching
DEGENERATION = 0.3         # V
WIDTH = 1e-6               # resistor segment width; a 0.5 um segment mismatches by about 1 %
UNIT_DENSITY = 4.5e-6      # A per square, strong inversion
UNIT_LENGTHS = tuple(length * 1e-6 for length in (10, 14, 20, 28, 40))
CASCODE_DENSITY = 0.225e-6   # weak inversion, so that the cascode needs little headroom
CASCODE_LENGTH = 1e-6
Q3_CASCODE_DENSITY = 0.12e-6
Q3_CASCODE_LENGTH = 2e-6
# strong inversion, so that vbpp sits well below vdd for the benches' guard
PTAT_DIODE_DENSITY = 24e-6
# The tail's gate follows vbp through a PMOS held fully on and a MIM. The MIM is fixed,
# since it costs area, and the PMOS's length follows the branch current, so that the
# filter's corner moves with the loop's frequencies.
TAIL_FILTER_DENSITY = 375e-6
TAIL_FILTER_CAP_SIDE = 26e-6
TAIL_FILTER_VBP_DROP = 1.6   # vdd - vbp, about, for the filter's gate drive
# The MIM keeps its charge when the supply falls, and the tail's gate goes as far below vss
# as it stood below vdd, where the filter's PMOS is off. An NMOS with its gate, source and
# bulk on vss clamps that node one junction below vss, so that the tail starts off when the
# supply returns, as after a first power-up. It carries current only while the supply falls
# and is off at the operating point (6 pA at fast, 125 C, 2.3 V across), so its size is fixed.
FILTER_CLAMP = (mosfet.LEAST_WIDTH, 1e-6)
FILTER_VDS = 0.01          # V, the filter's PMOS carries only the gate's charge
SECOND_LEAST_VDS = 0.1     # V, across the second stage, for it to stay saturated
BIAS_UNITS = 4             # the bias cell's zero-TC copies on vbp
# copies of the branch current in the tail and in the second stage (the mirror's diode)
COPIES = ((0.5, 0.5), (0.5, 1.0), (1.0, 0.5), (1.0, 1.0))
GAIN_TIE = 0.5             # dB of loop gain within which the copy of less current is drawn
TC_STEP = 5.0             # C, between the temperatures of the box TC's sweep
REPORT_TEMPS = (0.0, 60.0, 100.0)   # C, where the predicted vref is printed beside the ends
BALANCING_TIE = 1.0        # ppm/C of worst-corner box TC that a unit of balancing must buy
# the customary band of a reference's low-frequency noise, where the specification gives none
NOISE_BAND = (0.1, 10.0)
# the benches' guard on vdd - vbpp, as a share of the PTAT diode's least drop
HEADROOM_SHARE = 0.5

# sizes that do not follow a current, with the reason written into the design file
FIXED = {
    "pair": "area set by offset and flicker noise, about 1000 um2 a device; weak inversion "
            "at every current that a budget gives",
    "tail_filter_cap": "a MIM of 26 um square; the filter's PMOS follows the current instead",
    "filter_clamp": "least width and 1 um; it empties the tail filter's MIM into vss when the "
                    "supply falls and is off at the operating point",
    "q3_devices": "Q3 is three npn13G2 devices, so its current follows Q1's by 3/M",
    "segment_width": "1 um, since a 0.5 um rppd segment mismatches by about 1 %",
    "degeneration": "0.3 V across every mirror resistor, whatever the current",
}


class SizingError(ValueError):
    pass


@dataclass
class Design:
    name: str
    command: str
    values: dict = field(default_factory=dict)
    tables: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    stretch_misses: list = field(default_factory=list)

    def table(self, title, header, rows):
        self.tables.append((title, header, rows))

    def miss(self, text):
        """A miss of a binding row or of a target that the tool derives from one."""
        self.misses.append(text)

    def stretch_miss(self, text):
        """A miss of a goal of the specification's stretch table, which binds nothing."""
        self.stretch_misses.append(text)


@dataclass(frozen=True)
class Targets:
    supply_a: float
    spread_pct: float
    array_pct: float
    offset_pct: float
    mirror_pct: float


def targets(spec):
    """The sizing's targets, each a share of a row of the specification."""
    block = spec.spread_3sigma_pct_max / 3 * SAMPLING_SHARE
    return Targets(supply_a=SUPPLY_SHARE * spec.supply_current_ua_max * 1e-6,
                   spread_pct=block, array_pct=block * ARRAY_SHARE,
                   offset_pct=block * OFFSET_SHARE, mirror_pct=block * MIRROR_SHARE)


def condition_key(corner, celsius, vdd=None):
    """A bare TOML key for one condition, such as typ_3v3_27c or typ_-40c where the value
    holds at every supply (a dot would nest tables)."""
    supply = "" if vdd is None else f"_{vdd:.1f}".replace(".", "v")
    return f"{corner}{supply}_{celsius:g}c"


def worst(values, key, pick=max):
    """The entry of values with the largest (or, with pick=min, least) key."""
    values = list(values)
    if not values:
        raise SizingError("no values to pick the worst of")
    figures = [key(value) for value in values]
    if any(not math.isfinite(figure) for figure in figures):
        raise SizingError(f"a figure to pick the worst of is not a number: {figures}")
    return values[figures.index(pick(figures))]


# ---------------------------------------------------------------- core

def check_vref(spec, state, k):
    """A sub-bandgap core divides the bandgap voltage Vbe1 + (R2/R1) dVbe down by R3/R2, so
    vref must lie below it."""
    gap = state.vbe1 + k * state.dvbe
    if not spec.vref < gap:
        raise SizingError(f"{spec.path}: vref ({spec.vref:g} V) lies at or above the core's "
                          f"bandgap voltage ({gap:.3f} V at {spec.temp_nominal:g} C), which a sub-bandgap core "
                          f"cannot reach")
    return gap


def tc_temps(spec):
    """The temperatures of the box TC, from the coldest to the hottest of the specification."""
    count = max(2, int(math.ceil((spec.temp_max - spec.temp_min) / TC_STEP)) + 1)
    return tuple(float(celsius) for celsius in np.linspace(spec.temp_min, spec.temp_max, count))


def core_at(spec, i_p, side, k, device, ratio, material, balancing=0):
    """The core before quantising: R1 carries dVbe at I_P at the nominal temperature,
    R2 = k R1, and R3 sets the specification's vref there."""
    nominal = spec.temp_nominal
    r1 = float(bandgap.dvbe_law(bandgap.kelvin(nominal), device.n0, device.n1, ratio)) / i_p
    trial = core.Core(r1, k * r1, 2 * r1, side ** 2, ratio, material, WIDTH, balancing)
    state = core.solve(trial, device, "typ", nominal)
    return replace(trial, r3=spec.vref / state.i_branch)


_zero_tc_found = {}


def zero_tc(spec, i_p, side, devices, ratio, material, balancing=0, corners=core.CORNERS):
    """R2/R1 for the least box TC at the worst of corners, with every device's leakage and
    the balancing devices on va. It moves with the current of a Q1 device only through the
    logarithm in Vbe, so it is found once for each current a device to two figures."""
    current = float(f"{i_p / side ** 2:.2g}")
    temps = tc_temps(spec)
    chosen = {corner: devices[corner] for corner in corners}
    key = (tuple(chosen.items()), current, ratio, material.name, temps, spec.temp_nominal,
           balancing)
    if key not in _zero_tc_found:
        typ = devices["typ"]
        r1 = float(bandgap.dvbe_law(bandgap.kelvin(spec.temp_nominal), typ.n0, typ.n1,
                                    ratio)) / (current * side ** 2)
        base = core.Core(r1, 8.0 * r1, 2.0 * r1, side ** 2, ratio, material, WIDTH, balancing)
        _zero_tc_found[key] = core.zero_tc_ratio(base, chosen, temps, spec.temp_nominal)
    return _zero_tc_found[key]


def array_spread(spec, sized, device):
    """sigma/mean of vref in % from the array alone at the hottest temperature."""
    hot = core.solve(sized, device, "typ", spec.temp_max)
    return spread.array_sigma(spec.temp_max, sized.r3 / sized.r1, sized.r3 / sized.r2,
                              sized.m) / hot.vref * 100


def choose_side(spec, goals, i_p, devices, ratio, material, side=None):
    """The least side of a unit whose array spread at the hottest temperature meets its
    target; the spread follows the resistor ratios and M, not the current, so the ratio for
    typ alone serves."""
    for trial in ([side] if side else range(1, LARGEST_SIDE + 1)):
        k = zero_tc(spec, i_p, trial, devices, ratio, material, corners=("typ",))
        sized = core_at(spec, i_p, trial, k, devices["typ"], ratio, material)
        if array_spread(spec, sized, devices["typ"]) <= goals.array_pct:
            break
    return trial


# ---------------------------------------------------------------- budget

def supply_parts(state, copies, threshold):
    """The supply current branch by branch, in amperes."""
    tail, second = copies
    q3 = Q3_DEVICES * state.device_current
    return {"A": state.i_branch, "B": state.i_branch, "C": state.i_branch,
            "diode (second stage)": second * state.i_branch, "tail": tail * state.i_branch,
            "Q3 copy": q3, "sense copy": q3, "pull-up": threshold}


def budget(spec, goals, devices, side, k, copies, ratio, material, pull_up_ratio):
    """I_P at typ and the nominal temperature that puts the supply current at its target at the fast corner, at
    the supply row's vdd and temperature. The pull-up's threshold is a share of the sensed
    copy at typ and the nominal temperature, and pull_up_ratio moves it to the row's condition."""
    typ, fast = devices["typ"], devices["fast"]

    def supply(i_p):
        sized = core_at(spec, i_p, side, k, typ, ratio, material)
        nominal = core.solve(sized, typ, "typ", spec.temp_nominal)
        state = core.solve(sized, fast, "fast", spec.supply_current_temp)
        threshold = (startup.THRESHOLD_SHARE * startup.SENSE_GAIN * Q3_DEVICES
                     * nominal.device_current * pull_up_ratio)
        return sum(supply_parts(state, copies, threshold).values())

    least = DEVICE_CURRENT_LEAST * side ** 2
    least_supply = supply(least)
    if least_supply >= goals.supply_a:
        raise SizingError(
            f"{spec.path}: rows.supply_current_ua.max ({spec.supply_current_ua_max:g} uA) "
            f"cannot hold the circuit: {SUPPLY_SHARE:.0%} of it, {goals.supply_a * 1e6:.3g} uA, "
            f"is less than the {least_supply * 1e6:.3g} uA that a Q1 current of "
            f"{least * 1e9:.0f} nA ({DEVICE_CURRENT_LEAST * 1e9:g} nA in each of {side ** 2} "
            f"devices, the lowest density characterised) draws at fast, "
            f"{spec.supply_current_vdd:g} V, {spec.supply_current_temp:g} C")
    return brentq(lambda i_p: supply(i_p) - goals.supply_a, least, 20e-6, xtol=1e-12)


def sized_budget(spec, goals, devices, side, copies, ratio, material, pull_up_ratio, i_p):
    """Budget and zero-TC ratio solved together; the ratio moves a little with the current."""
    for _ in range(3):
        k = zero_tc(spec, i_p, side, devices, ratio, material)
        i_p = budget(spec, goals, devices, side, k, copies, ratio, material, pull_up_ratio)
    return i_p, k


# ---------------------------------------------------------------- density

def refit(kit_root, current, spec, folder):
    """The device law fitted at the in-circuit current of one Q1 device, at every corner.
    One device at that current stands for the unit, since without mismatch its M devices
    share the current equally."""
    count = int(round((spec.temp_max - spec.temp_min) / REFIT_STEP))
    temps = [float(t) for t in np.linspace(spec.temp_min, spec.temp_max, count + 1)]
    command = f"obeyspec size ref, in-circuit fit at {current:g} A a device"
    runs = [characterise.simulate(kit_root, "npn13G2", corner, current, 1, temps,
                                  Path(folder) / "characterise" / corner, command)
            for corner in core.CORNERS]
    laws = {corner: leakage.from_kit(kit_root, corner) for corner in core.CORNERS}
    fits = characterise.fit_junctions(runs, laws, current, 1)
    return {corner: core.Device(corner, fit.vg0, fit.eta, fit.vbe0, fit.n0, fit.n1, current,
                                laws[corner],
                                leakage.from_kit(kit_root, corner, nx=core.BALANCING_NX))
            for corner, fit in fits.items()}


def density(spec, goals, devices, kit_root, side, copies, ratio, material, pull_up_ratio, i_p,
            folder, fixed_side):
    """Where the Q1 device current at the hottest temperature falls below DENSITY_MIN, either
    fit the device law at the in-circuit density or keep the density with a smaller M; the
    array's spread at the hottest temperature decides. Returns the devices, side, I_P, ratio
    and a record of the choice."""
    typ = devices["typ"]
    k = zero_tc(spec, i_p, side, devices, ratio, material)
    sized = core_at(spec, i_p, side, k, typ, ratio, material)
    hot_current = core.solve(sized, typ, "typ", spec.temp_max).device_current
    record = dict(device_current_hot_a=hot_current, least_a=DENSITY_MIN)
    if hot_current >= DENSITY_MIN:
        record.update(choice="characterised device", reason="at or above the least density")
        return devices, side, i_p, k, record

    # a smaller M at the characterised density
    options = []
    for smaller in range(side - 1, 0, -1):
        if fixed_side:
            break
        trial_i_p, trial_k = sized_budget(spec, goals, devices, smaller, copies, ratio, material,
                                          pull_up_ratio, i_p)
        trial = core_at(spec, trial_i_p, smaller, trial_k, typ, ratio, material)
        if core.solve(trial, typ, "typ", spec.temp_max).device_current >= DENSITY_MIN:
            options.append((array_spread(spec, trial, typ), smaller, trial_i_p, trial_k,
                            devices, "smaller M"))
            break

    # the law fitted at the in-circuit density, with the side kept
    nominal = core.solve(sized, typ, "typ", spec.temp_nominal).device_current
    current = float(f"{nominal:.2g}")
    fitted = refit(kit_root, current, spec, folder)
    fit_i_p, fit_k = sized_budget(spec, goals, fitted, side, copies, ratio, material,
                                  pull_up_ratio, i_p)
    trial = core_at(spec, fit_i_p, side, fit_k, fitted["typ"], ratio, material)
    options.append((array_spread(spec, trial, fitted["typ"]), side, fit_i_p, fit_k, fitted,
                    f"device law fitted at {current * 1e9:g} nA a device"))

    # the smaller M only where it still meets the array's target
    chosen = options[-1]
    if options[0][5] == "smaller M" and options[0][0] <= goals.array_pct:
        chosen = options[0]
    spread_pct, side, i_p, k, devices, label = chosen
    record.update(choice=label, fit_current_a=current if label != "smaller M" else 0.0,
                  options=[f"{option[5]}: M = {option[1] ** 2}, array spread "
                           f"{option[0]:.3f} % at {spec.temp_max:g} C" for option in options],
                  reason=f"the array spread at {spec.temp_max:g} C decides, against "
                         f"{goals.array_pct:.3f} %")
    return devices, side, i_p, k, record


# ---------------------------------------------------------------- resistors

def quantise(r1, r2, r3, material, counts=range(4, 17)):
    """Choose the unit segment and the segment counts for the smallest ratio error."""
    best = None
    for n1 in counts:
        unit = r1 / n1
        n2, n3 = round(r2 / unit), round(r3 / unit)
        if n3 < 1:
            continue
        error = max(abs(n2 / n1 - r2 / r1) / (r2 / r1), abs(n3 / n1 - r3 / r1) / (r3 / r1))
        if best is None or error < best[0] - 1e-4:
            best = (error, n1, n2, n3, unit)
    if best is None:
        raise SizingError(f"R3 ({r3:.0f} ohm) is shorter than one segment of R1 ({r1:.0f} ohm)")
    error, n1, n2, n3, unit = best

    # length of the segment from the kit's formula at typ, 27 C
    per_metre = material.sheet["typ"] / (WIDTH + material.width_bias)
    length = (unit - material.contact / WIDTH) / per_metre
    length = round(length * 1e8) / 1e8
    return n1, n2, n3, length, error


def interleave(counts):
    """One row of segments in common centroid, with a dummy at each end."""
    return resistor_row.core_row(counts)


# ---------------------------------------------------------------- mirror

@dataclass(frozen=True)
class Mirror:
    """Sizes of the PMOS mirror: a unit of A, B and C, the diode's and the tail's copies (a
    copy of half the current is half as wide over twice the resistor), and the cascodes."""
    units: tuple          # (w, l) of each unit length candidate
    segments: int         # degeneration segments of a full unit
    copies: tuple         # (tail, second stage) shares of the branch current
    cascode: tuple

    def copy(self, unit, share):
        return (round(unit[0] * share * 1e8) / 1e8, unit[1])

    def copy_segments(self, share):
        return int(round(self.segments / share))


def size_mirror(branch, unit_ohm, copies):
    segments = max(1, round(DEGENERATION / (branch * unit_ohm)))
    units = tuple(by_density(branch, UNIT_DENSITY, length) for length in UNIT_LENGTHS)
    cascode = by_density(branch, CASCODE_DENSITY, CASCODE_LENGTH)
    return Mirror(units, segments, copies, cascode)


def mirror_pair_pct(unit, point, rs, branch, material, length, segments):
    """sigma of the current ratio of two mirror units in %, from the gate's threshold and
    the degeneration resistor's mismatch, each through its share of the loop gm Rs."""
    vt_unit = amplifier.AVT["pmos"] / math.sqrt(unit[0] * unit[1] * 1e12)
    resistor_unit = material.matching / math.sqrt(WIDTH * length * segments)
    loop_factor = point.gm * rs
    unit_pct = math.hypot(vt_unit * point.gm / (1 + loop_factor) / branch,
                          resistor_unit * loop_factor / (1 + loop_factor)) * 100
    return unit_pct * math.sqrt(2), loop_factor


# ---------------------------------------------------------------- probes

def probe_list(spec, state, mirror, amp_loads, second, copies, starter_sizes, tail_filter,
               ptat_diode, q3_cascode):
    """Every device to probe at one corner and temperature, at its predicted current."""
    tail, second_copy = copies
    branch = state.i_branch
    q3 = Q3_DEVICES * state.device_current
    pair_current = tail * branch / 2
    biases = [mosfet.Bias(f"unit{index}", "pmos", *unit, 1.0, current=branch)
              for index, unit in enumerate(mirror.units)]
    biases += [mosfet.Bias("cascode", "pmos", *mirror.cascode, 1.0, current=branch),
               mosfet.Bias("pair", "pmos", *amplifier.PAIR, 0.6, current=pair_current),
               mosfet.Bias("q3_cascode", "nmos", *q3_cascode, 1.0, current=q3),
               mosfet.Bias("ptat_diode", "pmos", *ptat_diode, 1.5, current=q3)]
    for index, load in enumerate(amp_loads):
        biases.append(mosfet.Bias(f"load{index}", "nmos", *load, 0.8, current=pair_current))
    biases.append(mosfet.Bias("second", "nmos", *second, 0.7, current=second_copy * branch))
    for vdd in sorted({spec.vdd_min, spec.vdd_nominal, spec.vdd_max, spec.supply_current_vdd}):
        biases.append(mosfet.Bias(f"pull_up{vdd:g}", "pmos", mosfet.LEAST_WIDTH,
                                  startup.PULL_UP_PROBE_LENGTH, vdd, vgs=vdd))
    for name, vdd in (("starter", spec.vdd_max), ("starter_least", spec.vdd_min)):
        biases.append(mosfet.Bias(name, "nmos", mosfet.LEAST_WIDTH,
                                  startup.STARTER_PROBE_LENGTH, startup.STARTER_VDS, vgs=vdd))
    # in a dead-zone state the kick holds the second stage's gate KICK_DRIVE below ng
    biases.append(mosfet.Bias("second_kicked", "nmos", *second, startup.STARTER_VDS,
                              vgs=spec.vdd_min - startup.KICK_DRIVE))
    biases.append(mosfet.Bias("kick", "nmos", mosfet.LEAST_WIDTH, startup.KICK_PROBE_LENGTH,
                              spec.vdd_min - startup.KICK_DRIVE, vgs=startup.KICK_DRIVE))
    # the filter's PMOS sits between vbp and the tail's gate, its gate on vss
    biases.append(mosfet.Bias("tail_filter", "pmos", *tail_filter, FILTER_VDS,
                              vgs=spec.vdd_min - TAIL_FILTER_VBP_DROP))
    return biases


def pull_up_ratio(spec, kit_root, folder):
    """The pull-up's current at fast, at the supply row's vdd and temperature, against its
    current at typ and the nominal temperature and supply."""
    currents = []
    for corner, celsius, vdd in (("typ", spec.temp_nominal, spec.vdd_nominal),
                                 ("fast", spec.supply_current_temp, spec.supply_current_vdd)):
        bias = mosfet.Bias("pull_up", "pmos", mosfet.LEAST_WIDTH, startup.PULL_UP_PROBE_LENGTH,
                           vdd, vgs=vdd)
        points = mosfet.probe(kit_root, corner, celsius, [bias], Path(folder) / "pull_up")
        currents.append(points["pull_up"].ids)
    return currents[1] / currents[0], currents[0]


# ---------------------------------------------------------------- the whole cell

def size(spec, devices, kit_root, ratio=8, resistor="rppd", command="obeyspec size ref",
         folder=Path("build") / "size_ref", side=None):
    """Size the reference for each choice of copies in the tail and the second stage. Of those
    whose least model margin keeps MARGIN_GUARD above the target, the one with the most loop
    gain at the PSRR row's frequency is drawn, and of two within GAIN_TIE the one with less current; where none
    keeps the margin, the one with the largest least margin."""
    if resistor not in core.MATERIALS:
        raise SizingError(f"--resistor {resistor!r}: choose rppd or rhigh")
    folder = Path(folder) / spec.name
    ratio_pull_up, pull_up_typ = pull_up_ratio(spec, kit_root, folder)
    def sized(copies, filter_speed=1.0):
        return size_with(spec, devices, kit_root, ratio, resistor, command, folder, side,
                         copies, ratio_pull_up, pull_up_typ, filter_speed)

    works = [sized(copies) for copies in COPIES]
    designs = [work.design for work in works]
    floor = MARGIN_TARGET + MARGIN_GUARD
    chosen = choose_copies(designs, floor)
    work = works[designs.index(chosen)]
    supply_rejection(work)
    design = size_for_startup(work, sized).design
    rows = []
    for candidate in designs:
        values = candidate.values
        rows.append([f"{values['budget']['tail_copy']:g}", f"{values['budget']['second_copy']:g}",
                     f"{values['budget']['i_p_a'] * 1e9:.0f}",
                     f"{values['compensation']['least_model_margin_deg']:.1f}",
                     f"{values['compensation']['least_model_gain_db']:.1f}",
                     "yes" if candidate is chosen else ""])
    design.tables.insert(1, (
        f"Copies of the branch current in the tail and the second stage (the most loop gain "
        f"with a least model margin of {floor:g} degrees or more)",
        ["tail", "second stage", "I_P (nA)", "least margin (deg)",
         f"least gain at {spec.psrr_frequency_hz:g} Hz (dB)",
         "drawn"], rows))
    return design


def choose_copies(designs, floor):
    """The design whose loop keeps the margin floor with the most gain (the least current
    within GAIN_TIE), or else the one with the largest least margin."""
    def margin(design):
        return design.values["compensation"]["least_model_margin_deg"]

    def gain(design):
        return design.values["compensation"]["least_model_gain_db"]

    def current(design):
        return design.values["budget"]["i_branch_a"] * (
            design.values["budget"]["tail_copy"] + design.values["budget"]["second_copy"])

    keeping = [design for design in designs if margin(design) >= floor]
    if not keeping:
        return worst(designs, margin)
    best = worst(keeping, gain)
    close = [design for design in keeping if gain(design) >= gain(best) - GAIN_TIE]
    return worst(close, current, min)


@dataclass
class Work:
    """What the steps of one sizing hand on to each other."""
    spec: object
    goals: Targets
    devices: dict
    kit_root: object
    ratio: int
    resistor: str
    copies: tuple
    folder: Path
    design: Design
    side: int = None
    m: int = None
    k: float = None
    balancing: int = 0
    sized: object = None
    nominal: object = None
    hot_state: object = None
    segments: tuple = None
    length: float = None
    unit_ohm: float = None
    order: list = None
    mirror: Mirror = None
    sizes: dict = field(default_factory=dict)
    probes: dict = field(default_factory=dict)
    temps: list = None
    unit: tuple = None
    chosen_unit: int = None
    pairs: list = None
    load: tuple = None
    chosen_load: int = None
    offset_gain: float = None
    cap_side: float = None
    rc_segments: int = None
    cc: float = None
    results: list = None
    i_p: float = None
    quant_error: float = None
    q3_typ: float = None
    pair_current: float = None
    starter: object = None
    starter_size: tuple = None
    kick: tuple = None
    loop_values: dict = None
    least_margin: float = None
    least_gain: float = None
    # how many times the drawn W/L of the tail filter's PMOS exceeds the size that its rule
    # gives, where the start-up row asked for more speed
    filter_speed: float = 1.0
    startup_worst: tuple = None

    @property
    def material(self):
        return core.MATERIALS[self.resistor]

    @property
    def typ(self):
        return self.devices["typ"]

    @property
    def rs(self):
        return self.mirror.segments * self.unit_ohm


def size_with(spec, devices, kit_root, ratio, resistor, command, folder, side, copies,
              ratio_pull_up, pull_up_typ, filter_speed=1.0):
    """One sizing with the given copies in the tail and the second stage, and the tail filter
    drawn filter_speed times faster than its rule gives, step by step, handed back as its
    Work."""
    w = Work(spec, targets(spec), devices, kit_root, ratio, resistor, copies, Path(folder),
             Design(spec.name, command), filter_speed=filter_speed)
    report_targets(w)
    report_dvbe(w)
    size_array_and_budget(w, side, ratio_pull_up)
    choose_balancing(w)
    size_resistors(w)
    predict_core(w)
    size_resistor_row(w)
    report_q1(w)
    size_devices(w, pull_up_typ)
    probe_devices(w)
    size_starter(w)
    choose_unit_length(w)
    size_amplifier(w)
    size_compensation(w)
    arrange_rows(w)
    check_operation(w)
    budget_spread(w)
    size_kick(w)
    estimate_area(w)
    record(w)
    return w


def report_targets(w):
    spec, goals = w.spec, w.goals
    w.design.values["targets"] = dict(
        supply_a=goals.supply_a, supply_vdd_v=spec.supply_current_vdd,
        supply_temp_c=spec.supply_current_temp, spread_pct=goals.spread_pct,
        array_pct=goals.array_pct, offset_pct=goals.offset_pct, mirror_pair_pct=goals.mirror_pct,
        phase_margin_deg=MARGIN_TARGET)
    w.design.table("Targets from the specification", ["target", "value", "from"], [
        ["supply current at fast (uA)", f"{goals.supply_a * 1e6:.3g}",
         f"{SUPPLY_SHARE:.0%} of rows.supply_current_ua.max at {spec.supply_current_vdd:g} V, "
         f"{spec.supply_current_temp:g} C"],
        ["block spread, sigma/mean (%)", f"{goals.spread_pct:.3f}",
         f"{SAMPLING_SHARE:g} of rows.spread_3sigma_pct.max / 3"],
        ["array spread (%)", f"{goals.array_pct:.3f}", f"{ARRAY_SHARE:g} of the block's"],
        ["amplifier offset in vref (%)", f"{goals.offset_pct:.3f}",
         f"{OFFSET_SHARE:g} of the block's"],
        ["each mirror pair (%)", f"{goals.mirror_pct:.3f}", f"{MIRROR_SHARE:g} of the block's"],
        ["loop gain", "derived below", "the error and PSRR budgets"],
        ["phase margin (deg)", f"{MARGIN_TARGET:g}", "every corner, both supply ends"]])


def report_dvbe(w):
    """dVbe of the pair at the nominal and the hottest temperature."""
    rows = []
    for celsius in (w.spec.temp_nominal, w.spec.temp_max):
        kelvins = bandgap.kelvin(celsius)
        ideal = float(bandgap.dvbe_ideal(celsius, w.ratio))
        fitted = float(bandgap.dvbe_law(kelvins, w.typ.n0, w.typ.n1, w.ratio))
        rows.append([f"{celsius:g}", f"{ideal * 1e3:.2f}", f"{fitted * 1e3:.2f}",
                     f"{(fitted / ideal - 1) * 100:.2f}"])
    w.design.table("dVbe of the 1:8 pair at typ, 1 uA fit", ["T (C)", "VT ln n (mV)",
                                                             "fitted (mV)", "above (%)"], rows)


def size_array_and_budget(w, side, ratio_pull_up):
    """The side from the array's spread, the budget, then the density."""
    spec, goals = w.spec, w.goals
    first_guess = goals.supply_a / 13.0
    fixed_side = side is not None
    side = choose_side(spec, goals, first_guess, w.devices, w.ratio, w.material, side)
    i_p, k = sized_budget(spec, goals, w.devices, side, w.copies, w.ratio, w.material,
                          ratio_pull_up, first_guess)
    w.devices, w.side, w.i_p, w.k, found = density(spec, goals, w.devices, w.kit_root, side,
                                                   w.copies, w.ratio, w.material, ratio_pull_up,
                                                   i_p, w.folder, fixed_side)
    w.m = w.side ** 2
    w.design.values["density"] = found
    rows = [[f"Q1 device current at typ, {spec.temp_max:g} C (nA)",
             f"{found['device_current_hot_a'] * 1e9:.1f}"],
            ["least for the 1 uA fit (nA)", f"{DENSITY_MIN * 1e9:g}"],
            ["choice", found["choice"]], ["reason", found["reason"]]]
    rows += [["option", text] for text in found.get("options", [])]
    w.design.table("Current density of the array", ["quantity", "value"], rows)


def balancing_steps(w):
    """The counts of balancing devices whose leakage at typ and the hottest temperature first
    reaches that of 0, 1, ... ratio - 1 units of M of Q2's devices; the last balances Q2's
    extra devices in full."""
    hot = w.spec.temp_max
    unit = w.m * w.typ.leak(hot)
    each = w.typ.balancing_leak(hot)
    if not each > 0:
        raise SizingError(f"the device file gives the balancing device no leakage at {hot:g} C")
    return [math.ceil(step * unit / each - 1e-9) for step in range(w.ratio)]


def choose_balancing(w):
    """The devices of core.BALANCING_NX emitters on va that balance Q2's leakage, in steps of
    the leakage of a unit of M from none to Q2's extra devices in full: the fewest whose
    worst-corner box TC lies within BALANCING_TIE of the best count's, each with R2/R1
    chosen for it."""
    spec = w.spec
    rows, trials = [], []
    steps = balancing_steps(w)
    full = steps[-1]
    for count in steps:
        k = zero_tc(spec, w.i_p, w.side, w.devices, w.ratio, w.material, balancing=count)
        trial = core_at(spec, w.i_p, w.side, k, w.typ, w.ratio, w.material, count)
        tcs = core.corner_tcs(trial, w.devices, tc_temps(spec), spec.temp_nominal)
        trials.append((max(tcs.values()), count, k))
        rows.append([count, f"{k:.4f}"] + [f"{tcs[corner]:.1f}" for corner in core.CORNERS])
    best = worst(trials, lambda item: item[0], min)[0]
    _, w.balancing, w.k = next(item for item in trials if item[0] <= best + BALANCING_TIE)
    hot = spec.temp_max
    leak = w.typ.balancing_leak(hot)
    excess = (w.ratio - 1) * w.m * w.typ.leak(hot)
    for row in rows:
        row.append(f"{row[0] * leak * 1e9:.2f}")
        row.append("yes" if row[0] == w.balancing else "")
    w.design.values["balancing"] = dict(
        devices=w.balancing, nx=core.BALANCING_NX, temp_c=hot, leak_a=leak,
        unit_leak_a=w.typ.leak(hot), cancelled_a=w.balancing * leak, q2_excess_a=excess,
        full_devices=full, tie_ppm=BALANCING_TIE)
    w.design.table(f"Leakage balancing: devices of {core.BALANCING_NX} emitters on va, each "
                   f"leaking {leak * 1e12:.1f} pA at typ, {hot:g} C, in steps of the leakage "
                   f"of M unit devices, with R2/R1 for the least worst-corner box TC; the "
                   f"fewest within {BALANCING_TIE:g} ppm/C of the best are drawn. Q2's "
                   f"{(w.ratio - 1) * w.m} extra devices leak {excess * 1e9:.2f} nA, which "
                   f"{full} devices reach",
                   ["devices", "R2/R1"] + [f"TC {corner} (ppm/C)" for corner in core.CORNERS]
                   + [f"cancelled at {hot:g} C (nA)", "drawn"], rows)


def size_resistors(w):
    """Quantise the core onto one unit segment."""
    trial = core_at(w.spec, w.i_p, w.side, w.k, w.typ, w.ratio, w.material, w.balancing)
    n1, n2, n3, w.length, w.quant_error = quantise(trial.r1, trial.r2, trial.r3, w.material)
    w.segments = (n1, n2, n3)
    w.unit_ohm = float(w.material.segment(w.length, WIDTH))
    w.sized = replace(trial, r1=n1 * w.unit_ohm, r2=n2 * w.unit_ohm, r3=n3 * w.unit_ohm)


def zero_slopes(sized, device, corner, low, high, step=1.0):
    """Every temperature where the predicted vref(T) has zero slope, with vref there."""
    def slope(celsius):
        return (core.solve(sized, device, corner, celsius + 0.01).vref
                - core.solve(sized, device, corner, celsius - 0.01).vref) / 0.02

    temps = np.arange(low, high + step / 2, step)
    slopes = [slope(celsius) for celsius in temps]
    found = []
    for index in range(len(temps) - 1):
        if slopes[index] == 0 or slopes[index] * slopes[index + 1] < 0:
            celsius = brentq(slope, temps[index], temps[index + 1], xtol=1e-3) \
                if slopes[index] != 0 else float(temps[index])
            kind = "maximum" if slopes[index] > 0 or slopes[index + 1] < 0 else "minimum"
            found.append((float(celsius), core.solve(sized, device, corner, celsius).vref, kind))
    return found


def predict_core(w):
    """vref over temperature at every corner, the box TCs, and the zero-TC figures at typ."""
    spec, sized, typ, k = w.spec, w.sized, w.typ, w.k
    cold, hot = spec.temp_min, spec.temp_max
    n1, n2, _ = w.segments
    w.nominal = nominal = core.solve(sized, typ, "typ", spec.temp_nominal)
    check_vref(spec, nominal, k)
    tcs = core.corner_tcs(sized, w.devices, tc_temps(spec), spec.temp_nominal)
    w.hot_state = core.solve(sized, typ, "typ", hot)
    report = sorted({cold, spec.temp_nominal, hot} | {celsius for celsius in REPORT_TEMPS
                                                      if cold < celsius < hot})
    curves = {corner: [core.solve(sized, w.devices[corner], corner, celsius).vref
                       for celsius in report] for corner in core.CORNERS}

    # T0 is the zero-slope point of highest vref, or the end of highest vref without one
    slopes = zero_slopes(sized, typ, "typ", cold, hot)
    ends = [(celsius, core.solve(sized, typ, "typ", celsius).vref) for celsius in (cold, hot)]
    maxima = [point for point in slopes if point[2] == "maximum"]
    if maxima:
        t0, v0, _ = worst(maxima, lambda point: point[1])
        called = "the zero-slope point of highest vref"
    else:
        t0, v0 = worst(ends, lambda point: point[1])
        called = "the end of highest vref, since the curve has no maximum inside the range"
    typical_k = zero_tc(spec, w.i_p, w.side, w.devices, w.ratio, w.material, w.balancing,
                        corners=("typ",))
    w.design.values["core"] = dict(
        r1_ohm=sized.r1, r2_ohm=sized.r2, r3_ohm=sized.r3, ratio_r2_r1=sized.r2 / sized.r1,
        ratio_r2_r1_unrounded=k, ratio_r2_r1_typ=typical_k, ratio_r3_r2=sized.r3 / sized.r2,
        balancing_devices=w.balancing, i_p_a=nominal.i_p, i_branch_a=nominal.i_branch,
        vbe1_v=nominal.vbe1, dvbe_v=nominal.dvbe, vref_v=nominal.vref, t0_c=t0, vref_t0_v=v0,
        tc_ppm=tcs["typ"], worst_tc_ppm=max(tcs.values()), vref_cold_v=ends[0][1],
        vref_hot_v=w.hot_state.vref,
        zero_slope_c=[point[0] for point in slopes],
        zero_slope_kind=[point[2] for point in slopes], report_temps_c=report)
    w.design.values["curves"] = {corner: dict(vref_v=values, tc_ppm=tcs[corner])
                                 for corner, values in curves.items()}
    w.design.table(f"Zero TC, with every device's collector leakage and {w.balancing} "
                   f"balancing devices", ["quantity", "value"], [
                       ["R2/R1 for the least worst-corner box TC (unrounded)", f"{k:.4f}"],
                       ["R2/R1 for the least box TC at typ alone", f"{typical_k:.4f}"],
                       ["R2/R1 (segments)", f"{n2}/{n1} = {n2 / n1:.4f}"],
                       ["R3/R2", f"{sized.r3 / sized.r2:.4f}"],
                       [f"vref at {spec.temp_nominal:g} C (V)",
                        f"{nominal.vref:.5f} (specification {spec.vref:g})"]]
                   + [[f"zero slope at typ, a {kind} (C)", f"{celsius:.1f}, vref {vref:.5f} V"]
                      for celsius, vref, kind in slopes]
                   + [[f"vref at the end, {celsius:g} C (V)", f"{vref:.5f}"]
                      for celsius, vref in ends]
                   + [["T0 (C)", f"{t0:.1f}, {called}"], ["vref at T0 (V)", f"{v0:.5f}"]])
    w.design.table(f"Predicted vref (V) and box TC, {cold:g} to {hot:g} C",
                   ["corner"] + [f"{celsius:g} C" for celsius in report] + ["box TC (ppm/C)"],
                   [[corner] + [f"{value:.5f}" for value in curves[corner]]
                    + [f"{tcs[corner]:.1f}"] for corner in core.CORNERS])
    worst_corner = worst(tcs.items(), lambda item: item[1])
    if worst_corner[1] > spec.tc_ppm_per_c_max:
        w.design.miss(f"box TC {worst_corner[1]:.1f} ppm/C at {worst_corner[0]} above "
                      f"rows.tc_ppm_per_c.max ({spec.tc_ppm_per_c_max:g})")


def size_resistor_row(w):
    """The mirror's degeneration, and the row of every core segment."""
    tail_copy, second_copy = w.copies
    n1, n2, n3 = w.segments
    w.mirror = mirror = size_mirror(w.nominal.i_branch, w.unit_ohm, w.copies)
    degeneration, unit_ohm, sized = mirror.segments, w.unit_ohm, w.sized
    w.design.values["resistors"] = dict(
        material=w.resistor, width_um=WIDTH * 1e6, segment_um=w.length * 1e6,
        segment_ohm=unit_ohm, r1_segments=n1, r2a_segments=n2, r2b_segments=n2,
        r3_segments=n3, degeneration_segments=degeneration,
        diode_degeneration_segments=mirror.copy_segments(second_copy),
        tail_degeneration_segments=mirror.copy_segments(tail_copy),
        ratio_error_pct=w.quant_error * 100)
    w.order = interleave({"r1": n1, "r2a": n2, "r2b": n2, "r3": n3})
    w.design.values["resistors"]["row"] = w.order
    w.design.table("Resistors", ["resistor", "segments",
                                 f"ohm at typ, {w.spec.temp_nominal:g} C"], [
        ["unit segment", f"w {WIDTH * 1e6:g} um, l {w.length * 1e6:.2f} um", f"{unit_ohm:.0f}"],
        ["R1", n1, f"{sized.r1:.0f}"], ["R2a", n2, f"{sized.r2:.0f}"],
        ["R2b", n2, f"{sized.r2:.0f}"], ["R3", n3, f"{sized.r3:.0f}"],
        [f"mirror degeneration (A, B, C), {DEGENERATION:g} V", degeneration,
         f"{degeneration * unit_ohm:.0f}"],
        [f"diode's degeneration ({second_copy:g} copy)", mirror.copy_segments(second_copy),
         f"{mirror.copy_segments(second_copy) * unit_ohm:.0f}"],
        [f"tail's degeneration ({tail_copy:g} copy)", mirror.copy_segments(tail_copy),
         f"{mirror.copy_segments(tail_copy) * unit_ohm:.0f}"],
        ["row", f"{len(w.order)} sites with the end dummies", ""]])


def report_q1(w):
    """The device current of Q1 at every corner and temperature."""
    rows = []
    for corner in core.CORNERS:
        for celsius in (w.spec.temp_min, w.spec.temp_nominal, w.spec.temp_max):
            state = core.solve(w.sized, w.devices[corner], corner, celsius)
            rows.append([corner, f"{celsius:g}", f"{state.i_p * 1e9:.0f}",
                         f"{state.device_current * 1e9:.1f}"])
    w.design.table("Q1 current", ["corner", "T (C)", "Q1 (nA)", "a device (nA)"], rows)


def size_devices(w, pull_up_typ):
    """Every device from its current at typ and the nominal temperature."""
    tail_copy, second_copy = w.copies
    branch = w.nominal.i_branch
    w.q3_typ = Q3_DEVICES * w.nominal.device_current
    w.pair_current = tail_copy * branch / 2
    w.sizes = dict(
        loads=amplifier.loads(w.pair_current),
        q3_cascode=by_density(w.q3_typ, Q3_CASCODE_DENSITY, Q3_CASCODE_LENGTH),
        ptat_diode=narrow(w.q3_typ, PTAT_DIODE_DENSITY),
        tail_filter=narrow(branch * w.filter_speed, TAIL_FILTER_DENSITY),
        second=amplifier.second_size(second_copy * branch))
    w.starter = startup.size(w.q3_typ, pull_up_typ)


def probe_devices(w):
    """Probe every device at each corner and temperature, and at the supply row's."""
    spec = w.spec
    w.temps = sorted({spec.temp_min, spec.temp_nominal, spec.temp_max,
                      spec.supply_current_temp})
    for corner in core.CORNERS:
        for celsius in w.temps:
            state = core.solve(w.sized, w.devices[corner], corner, celsius)
            biases = probe_list(spec, state, w.mirror, w.sizes["loads"], w.sizes["second"],
                                w.copies, w.starter, w.sizes["tail_filter"],
                                w.sizes["ptat_diode"], w.sizes["q3_cascode"])
            w.probes[corner, celsius] = (state, mosfet.probe(w.kit_root, corner, celsius,
                                                             biases, w.folder / "mos"))


def size_starter(w):
    """The starter from the branch current where it is strongest against it."""
    w.starter_size = startup.starter(
        (points["starter"].ids, state.i_branch) for state, points in w.probes.values())


def choose_unit_length(w):
    """The unit's gate length for the pair's matching at the hottest temperature."""
    hot = w.spec.temp_max
    hot_points = w.probes["typ", hot][1]
    w.pairs = [mirror_pair_pct(unit, hot_points[f"unit{index}"], w.rs, w.hot_state.i_branch,
                               w.material, w.length, w.mirror.segments)
               for index, unit in enumerate(w.mirror.units)]
    w.chosen_unit = next((index for index, (pct, _) in enumerate(w.pairs)
                          if pct <= w.goals.mirror_pct), len(w.pairs) - 1)
    w.unit = w.mirror.units[w.chosen_unit]
    w.design.table(f"Mirror unit at {w.nominal.i_branch * 1e6:.3g} uA, "
                   f"{UNIT_DENSITY * 1e6:g} uA a square (typ, {hot:g} C)",
                   ["W/L (um)", "pair sigma (%)", "gm Rs", "drawn"],
                   [[f"{width * 1e6:g}/{length * 1e6:g}", f"{pct:.3f}", f"{factor:.2f}",
                     "yes" if index == w.chosen_unit else ""]
                    for index, ((width, length), (pct, factor))
                    in enumerate(zip(w.mirror.units, w.pairs))])


def size_amplifier(w):
    """The load's length from the offset at typ and the nominal temperature, and the table of
    every device."""
    spec, mirror, unit = w.spec, w.mirror, w.unit
    tail_copy, second_copy = w.copies
    hot_state = w.hot_state
    state, points = w.probes["typ", spec.temp_nominal]
    w.offset_gain = abs(core.sensitivity(w.sized, w.typ, "typ", spec.temp_max, "offset",
                                         1e-4)) * hot_state.vref
    offset_target = w.goals.offset_pct / 100 * hot_state.vref / w.offset_gain
    loads = w.sizes["loads"]
    offsets = [amplifier.offset_sigma(amplifier.PAIR[0] * amplifier.PAIR[1] * 1e12,
                                      width * length * 1e12, points["pair"].gm,
                                      points[f"load{index}"].gm)
               for index, (width, length) in enumerate(loads)]
    w.chosen_load = chosen = amplifier.choose_load(offsets, offset_target)
    w.load = loads[chosen]
    if offsets[chosen] > offset_target:
        w.design.miss(f"amplifier offset sigma {offsets[chosen] * 1e3:.3f} mV above "
                      f"{offset_target * 1e3:.3f} mV ({OFFSET_SHARE:g} of the block's share of "
                      f"rows.spread_3sigma_pct.max in vref)")
    q3_typ, starter = w.q3_typ, w.starter
    rows = []
    for label, key, (width, length), current in (
            ("mirror unit (A, B, C)", f"unit{w.chosen_unit}", unit, state.i_branch),
            ("diode unit (second stage's load)", None, mirror.copy(unit, second_copy),
             second_copy * state.i_branch),
            ("tail unit", None, mirror.copy(unit, tail_copy), tail_copy * state.i_branch),
            ("cascode (A, B, C)", "cascode", mirror.cascode, state.i_branch),
            ("pair MP1, MP2", "pair", amplifier.PAIR, w.pair_current),
            ("load MN3, MN4", f"load{chosen}", w.load, w.pair_current),
            ("second stage MN5", "second", w.sizes["second"], second_copy * state.i_branch),
            ("Q3 cascode", "q3_cascode", w.sizes["q3_cascode"], q3_typ),
            ("PTAT diode and sense copy", "ptat_diode", w.sizes["ptat_diode"], q3_typ),
            ("sense diode", None, starter.sense_diode, q3_typ),
            ("sense mirror", None, starter.sense_mirror, startup.sense_current(q3_typ, starter)),
            ("pull-up (threshold)", None, starter.pull_up,
             startup.threshold(points[f"pull_up{spec.vdd_nominal:g}"].ids, starter.pull_up)),
            ("starter", None, w.starter_size,
             startup.scaled(points["starter"].ids, startup.STARTER_PROBE_LENGTH,
                            w.starter_size)),
            ("tail filter", None, w.sizes["tail_filter"], 0.0)):
        point = points[key] if key else None
        rows.append([label, f"{width * 1e6:g}/{length * 1e6:g}", f"{current * 1e9:.0f}",
                     f"{point.vgs:.3f}" if point else "",
                     f"{point.gm_over_id:.1f}" if point else "",
                     f"{point.gm * 1e6:.2f}" if point else ""])
    w.design.table(f"Devices at typ, {spec.temp_nominal:g} C, each sized from its current", [
        "device", "W/L (um)", "I (nA)", "|Vgs| (V)", "gm/ID (1/V)", "gm (uS)"], rows)


def loop_parts(w, point, cc, rc):
    """The small-signal parts of the loop at one corner and temperature."""
    corner, celsius = point
    tail_copy, second_copy = w.copies
    state, points = w.probes[corner, celsius]
    kelvins = float(bandgap.kelvin(celsius))
    n_vt = w.devices[corner].ideality(kelvins) * float(bandgap.thermal_voltage(kelvins))
    scale = w.material.segment(w.length, WIDTH, corner, celsius) / w.unit_ohm
    unit_point = points[f"unit{w.chosen_unit}"]
    load = points[f"load{w.chosen_load}"]
    return dict(
        gm_pair=points["pair"].gm, gds_pair=points["pair"].gds, cdg_pair=points["pair"].cdg,
        gm_load=load.gm, gds_load=load.gds, cgg_load=load.cgg, cdg_load=load.cdg,
        cgg_second=points["second"].cgg,
        gm_second=points["second"].gm, gm_unit=unit_point.gm, cgg_unit=unit_point.cgg,
        units_on_vbp=3 + tail_copy + second_copy + BIAS_UNITS, diode_share=second_copy,
        rs=w.rs * scale, cc=cc, rc=rc * scale, c_out=10e-15,
        r_a=n_vt / state.i_p, r_b=n_vt / state.i_p,
        r1=w.sized.r1 * scale, r2=w.sized.r2 * scale,
        c_a=(w.m + Q3_DEVICES) * HBT_CAP + w.balancing * BALANCING_CAP,
        c_b=w.m * w.ratio * HBT_CAP,
        c_bridge=points["pair"].cgg / 2, tail_units=tail_copy,
        tail_tau=TAIL_FILTER_CAP_SIDE ** 2 * float(kit.CAP_DENSITY) / points["tail_filter"].gds)


def size_compensation(w):
    """Cc and Rc for the most loop gain at the PSRR row's frequency that keeps the margin
    everywhere, and the loop at every corner."""
    spec, design = w.spec, w.design
    frequency = spec.psrr_frequency_hz
    cold, hot = spec.temp_min, spec.temp_max
    capacitance = float(kit.CAP_DENSITY)
    nominal_point = ("typ", spec.temp_nominal)
    loop_points = [(c, t) for c in core.CORNERS for t in (cold, hot)] + [nominal_point]
    found = amplifier.compensate(lambda point, cc, rc: loop_parts(w, point, cc, rc), loop_points,
                                 capacitance, w.unit_ohm, MARGIN_TARGET + MARGIN_GUARD,
                                 frequency)
    if found is None:
        raise SizingError("no compensation gives a unity-gain crossing")
    w.cap_side, w.rc_segments = found
    w.cc = cc = w.cap_side ** 2 * capacitance
    rc = w.rc_segments * w.unit_ohm

    # The devices are probed per corner and temperature, so the model gives one result for
    # both supply ends; each row stands for both.
    rows = []
    w.loop_values = {}
    supplies = f"{spec.vdd_min:g} and {spec.vdd_max:g}"
    w.results = []
    for corner in core.CORNERS:
        for celsius in (cold, hot):
            result = amplifier.analyse(loop_parts(w, (corner, celsius), cc, rc), frequency)
            w.loop_values[condition_key(corner, celsius)] = result
            w.results.append(((corner, celsius), result))
            rows.append([corner, supplies, f"{celsius:g}", f"{result.dominant_hz:.0f}",
                         f"{result.vbp_pole_hz / 1e3:.0f}", f"{result.zero_hz / 1e3:.0f}",
                         f"{result.unity_hz / 1e3:.0f}", f"{result.gain_db:.1f}",
                         f"{result.phase_margin:.1f}"])
            if result.phase_margin < MARGIN_TARGET:
                design.miss(f"phase margin {result.phase_margin:.1f} degrees below "
                            f"{MARGIN_TARGET:g} at {corner}, {supplies} V, {celsius:g} C")
    nominal = amplifier.analyse(loop_parts(w, nominal_point, cc, rc), frequency)
    w.loop_values[condition_key("typ", spec.temp_nominal, spec.vdd_nominal)] = nominal
    w.results.append((nominal_point, nominal))
    rows.insert(0, ["typ", f"{spec.vdd_nominal:g}", f"{spec.temp_nominal:g}",
                    f"{nominal.dominant_hz:.0f}",
                    f"{nominal.vbp_pole_hz / 1e3:.0f}", f"{nominal.zero_hz / 1e3:.0f}",
                    f"{nominal.unity_hz / 1e3:.0f}", f"{nominal.gain_db:.1f}",
                    f"{nominal.phase_margin:.1f}"])
    w.least_margin = worst(w.results, lambda item: item[1].phase_margin, min)[1].phase_margin
    w.least_gain = worst(w.results, lambda item: item[1].gain_db, min)[1].gain_db
    design.table(f"Loop (Cc {cc * 1e12:.2f} pF, {w.cap_side * 1e6:g} um square, Rc "
                 f"{w.rc_segments} segments, {BIAS_UNITS} bias-cell units on vbp)",
                 ["corner", "vdd (V)", "T (C)", "dominant (Hz)", "vbp pole (kHz)", "zero (kHz)",
                  "unity (kHz)", f"gain at {frequency:g} Hz (dB)", "margin (deg)"], rows)


def arrange_rows(w):
    """The mirror's row of the row cell, and each resistor's centroid in both rows."""
    resistors = w.design.values["resistors"]
    degeneration = dict(zip(resistor_row.DEGENERATION, (
        resistors["diode_degeneration_segments"], resistors["degeneration_segments"],
        resistors["degeneration_segments"], resistors["degeneration_segments"],
        resistors["tail_degeneration_segments"])))
    resistors["mirror_row"] = resistor_row.mirror_row(degeneration, w.rc_segments)
    table = []
    for label, row, names in (("core", resistors["row"], ("r1", "r2a", "r2b", "r3")),
                              ("mirror", resistors["mirror_row"],
                               resistor_row.DEGENERATION + ("rc",) * bool(w.rc_segments))):
        try:
            found = resistor_row.offsets(row, names)
        except resistor_row.RowError as error:
            raise SizingError(f"the {label} row of the resistor row cell: {error}") from error
        for name, offset in found.items():
            table.append([label, name, row.count(name), f"{float(offset):+.3f}"])
            if abs(offset) > resistor_row.LIMIT:
                w.design.miss(f"the centroid of {name} lies {float(offset):+.3f} segments from "
                              f"the centre of its part of the {label} row, more than "
                              f"{resistor_row.LIMIT}")
    w.design.table("Resistor rows: each centroid from the centre of its part (segments)",
                   ["row", "resistor", "segments", "offset"], table)


def supply_probes(w, corner, celsius):
    """The diode chain's drop below vdd, and the second stage and the tail filter's PMOS as
    they sit at each supply end. The diode's source lies its degeneration below its bulk on
    vdd, and the filter's source at vbp lies far below its bulk."""
    spec, second_copy = w.spec, w.copies[1]
    state, points = w.probes[corner, celsius]
    scale = w.material.segment(w.length, WIDTH, corner, celsius) / w.unit_ohm
    degeneration = state.i_branch * w.rs * scale
    current = second_copy * state.i_branch
    folder = w.folder / "supply"
    chain = mosfet.probe(w.kit_root, corner, celsius, [
        mosfet.Bias("diode", "pmos", *w.mirror.copy(w.unit, second_copy),
                    points[f"unit{w.chosen_unit}"].vgs, current=current, vsb=degeneration),
        mosfet.Bias("diode_cascode", "pmos", *w.mirror.copy(w.mirror.cascode, second_copy),
                    points["cascode"].vgs, current=current)], folder)
    vbp_drop = degeneration + chain["diode"].vgs
    vbc_drop = vbp_drop + chain["diode_cascode"].vgs
    biases = []
    for vdd in (spec.vdd_min, spec.vdd_max):
        if vdd - vbc_drop < SECOND_LEAST_VDS:
            raise SizingError(f"the second stage has {vdd - vbc_drop:.3f} V across it at "
                              f"{corner}, {vdd:g} V, {celsius:g} C, below "
                              f"{SECOND_LEAST_VDS:g} V")
        biases += [mosfet.Bias(f"second{vdd:g}", "nmos", *w.sizes["second"], vdd - vbc_drop,
                               current=current),
                   mosfet.Bias(f"filter{vdd:g}", "pmos", *w.sizes["tail_filter"], FILTER_VDS,
                               vgs=vdd - vbp_drop, vsb=vbp_drop)]
    return vbc_drop, mosfet.probe(w.kit_root, corner, celsius, biases, folder)


def supply_rejection(w):
    """PSRR at the row's frequency at every corner, at the coldest, nominal and hottest
    temperatures and at both supply ends, by path, and the loop gain that the error and PSRR
    budgets ask for."""
    spec, design = w.spec, w.design
    frequency = spec.psrr_frequency_hz
    rc = w.rc_segments * w.unit_ohm
    rows, figures, needs, errors, estimates = [], [], [], {}, {}
    for corner in core.CORNERS:
        for celsius in (spec.temp_min, spec.temp_nominal, spec.temp_max):
            _, points = w.probes[corner, celsius]
            vbc_drop, at = supply_probes(w, corner, celsius)
            scale = w.material.segment(w.length, WIDTH, corner, celsius) / w.unit_ohm
            r3 = w.sized.r3 * scale
            base = loop_parts(w, (corner, celsius), w.cc, rc)
            unit_point = points[f"unit{w.chosen_unit}"]

            # the error that a finite DC gain leaves: the second stage's gate must sit away
            # from the level at which the first stage is balanced (its load's gate)
            offset = points["second"].vgs - points[f"load{w.chosen_load}"].vgs
            errors[corner, celsius] = r3 * base["gm_second"] / w.copies[1] * offset
            for vdd in (spec.vdd_min, spec.vdd_max):
                parts = dict(base, gds_second_in=at[f"second{vdd:g}"].gds,
                             cgd_second=at[f"second{vdd:g}"].cgd,
                             gm_cascode=points["cascode"].gm, gds_cascode=points["cascode"].gds,
                             gds_unit=unit_point.gds, cgd_unit=unit_point.cgd,
                             filter_gds=at[f"filter{vdd:g}"].gds,
                             filter_cgg=at[f"filter{vdd:g}"].cgg,
                             tail_cap=TAIL_FILTER_CAP_SIDE ** 2 * float(kit.CAP_DENSITY))
                figure, paths, loop = amplifier.psrr(frequency, parts, r3)
                open_loop = r3 * abs(sum(paths.values()))
                rows.append([corner, f"{vdd:g}", f"{celsius:g}", f"{vdd - vbc_drop:.3f}"]
                            + [f"{abs(value) * 1e9:.2f}" for value in paths.values()]
                            + [f"{-20 * math.log10(open_loop):.1f}",
                               f"{20 * math.log10(abs(1 + loop)):.1f}", f"{figure:.1f}"])
                estimates[condition_key(corner, celsius, vdd)] = figure
                figures.append((figure, corner, vdd, celsius))
                # |1 + T| is at least |T| - 1, so this |T| leaves the row PSRR_GUARD in hand
                needed = open_loop * 10 ** ((spec.psrr_db_min + PSRR_GUARD) / 20) + 1
                needs.append((20 * math.log10(needed), corner, vdd, celsius,
                              -20 * math.log10(open_loop)))
    design.table(f"PSRR at {frequency:g} Hz: ripple of the branch current per volt on vdd "
                 f"with the loop open (nA/V), by path, then into R3 and through the loop",
                 ["corner", "vdd (V)", "T (C)", "second stage's vds (V)"]
                 + list(paths) + ["open loop (dB)", "|1 + T| (dB)", "estimate (dB)"], rows)
    least = worst(figures, lambda item: item[0], min)
    if least[0] < spec.psrr_db_min:
        design.miss(f"PSRR estimate {least[0]:.1f} dB at {frequency:g} Hz below "
                    f"rows.psrr_db.min ({spec.psrr_db_min:g} dB) at {least[1]}, {least[2]:g} V, "
                    f"{least[3]:g} C")
    design.values["psrr"] = dict(least_db=least[0], corner=least[1], vdd_v=least[2],
                                 temp_c=least[3], estimate_db=estimates)
    loop_target(w, needs, errors)


def loop_target(w, needs, errors):
    """The loop gain that the budgets ask for: at DC, where a finite gain leaves an error in
    vref and in its TC, and at the PSRR row's frequency, where the loop divides the supply's
    ripple. needs holds the |T| that each condition asks for, with the condition and its
    open-loop PSRR, and errors R3 gm5 (vgs5 - vgs_load) at each corner and temperature, the
    error in vref times the DC loop gain."""
    spec, design = w.spec, w.design
    frequency = spec.psrr_frequency_hz
    vref_budget = LOOP_ERROR_SHARE * spec.spread_3sigma_pct_max / 100 * spec.vref
    tc_budget = (LOOP_ERROR_SHARE * spec.tc_ppm_per_c_max * 1e-6 * spec.vref
                 * (spec.temp_max - spec.temp_min))
    largest = worst(errors.items(), lambda item: abs(item[1]))
    for_vref = abs(largest[1]) / vref_budget
    over_temperature = {}
    for (corner, _), value in errors.items():
        over_temperature.setdefault(corner, []).append(value)
    for_tc = max(max(values) - min(values) for values in over_temperature.values()) / tc_budget
    dc_target = 20 * math.log10(max(for_vref, for_tc, 1.0))
    ac_target, corner, vdd, celsius, open_loop = worst(needs, lambda item: item[0])
    dc_least = min(amplifier.analyse(loop_parts(w, point, w.cc, w.rc_segments * w.unit_ohm),
                                     frequency).dc_gain_db for point in
                   [(name, temp) for name in core.CORNERS
                    for temp in (spec.temp_min, spec.temp_nominal, spec.temp_max)])
    design.values["targets"].update(loop_gain_dc_db=dc_target, loop_gain_db=ac_target)
    design.values["loop_target"] = dict(
        dc_db=dc_target, error_times_gain_v=largest[1], error_corner=largest[0][0],
        error_temp_c=largest[0][1], error_share=LOOP_ERROR_SHARE,
        tc_spread_times_gain_v=for_tc * tc_budget, db=ac_target, corner=corner, vdd_v=vdd,
        temp_c=celsius, open_loop_db=open_loop, guard_db=PSRR_GUARD)
    design.table("Loop-gain target", ["target", "dB", "reason"], [
        ["DC", f"{dc_target:.1f}",
         f"the error in vref that the finite gain leaves stays within {LOOP_ERROR_SHARE:g} of "
         f"rows.spread_3sigma_pct.max ({20 * math.log10(max(for_vref, 1.0)):.1f} dB) and its "
         f"change over temperature within {LOOP_ERROR_SHARE:g} of rows.tc_ppm_per_c.max "
         f"({20 * math.log10(max(for_tc, 1.0)):.1f} dB)"],
        [f"at {frequency:g} Hz", f"{ac_target:.1f}",
         f"the PSRR estimate stays {PSRR_GUARD:g} dB above rows.psrr_db.min at {corner}, "
         f"{vdd:g} V, {celsius:g} C, where the open loop lets most ripple through"],
        ["least DC gain of the model", f"{dc_least:.1f}", "every corner and temperature"],
        [f"least gain at {frequency:g} Hz of the model", f"{w.least_gain:.1f}",
         "every corner and temperature"]])
    if dc_least < dc_target:
        design.miss(f"DC loop gain {dc_least:.1f} dB below its target {dc_target:.1f} dB")
    if w.least_gain < ac_target:
        design.miss(f"loop gain {w.least_gain:.1f} dB at {frequency:g} Hz below its target "
                    f"{ac_target:.1f} dB")


def check_operation(w):
    """VCE of every npn13G2, the start-up's threshold and the supply current branch by
    branch, at every corner and temperature."""
    spec, design, starter_sizes = w.spec, w.design, w.starter
    cold, hot = spec.temp_min, spec.temp_max
    vce_rows, startup_rows, supply_rows, supplies_at, thresholds = [], [], [], [], {}
    drives = []
    for corner in core.CORNERS:
        for celsius in w.temps:
            state, points = w.probes[corner, celsius]
            vce3 = state.vbe1 + points["pair"].vgs - points["q3_cascode"].vgs
            if celsius in (cold, spec.temp_nominal, hot):
                vce_rows.append([corner, f"{celsius:g}", f"{state.vbe1:.3f}",
                                 f"{state.vbe1 - state.dvbe:.3f}", f"{vce3:.3f}"])
                for vce, label in ((state.vbe1, "Q1"), (state.vbe1 - state.dvbe, "Q2"),
                                   (vce3, "Q3")):
                    if vce > VCE_LIMIT or vce < 0.1:
                        design.miss(f"VCE of {label} {vce:.3f} V at {corner}, {celsius:g} C "
                                    f"outside 0.1 to {VCE_LIMIT:g} V")
            q3 = Q3_DEVICES * state.device_current
            sense = startup.sense_current(q3, starter_sizes)
            starters = {vdd: startup.scaled(points[key].ids, startup.STARTER_PROBE_LENGTH,
                                            w.starter_size)
                        for vdd, key in ((spec.vdd_min, "starter_least"),
                                         (spec.vdd_max, "starter"))}
            drive = starters[spec.vdd_min] + points["second_kicked"].ids
            if celsius in (cold, spec.temp_nominal, hot):
                drives.append(((corner, celsius), starters[spec.vdd_min],
                               points["second_kicked"].ids, state.i_branch))
                if startup.too_weak(drive, state.i_branch):
                    design.miss(f"start-up drive in a dead-zone state, the starter and the "
                                f"kicked second stage, {drive * 1e6:.2f} uA at {corner}, "
                                f"{spec.vdd_min:g} V, {celsius:g} C, less than the branch "
                                f"current {state.i_branch * 1e6:.2f} uA")
            for vdd in sorted({spec.vdd_min, spec.vdd_max, spec.supply_current_vdd}):
                threshold = startup.threshold(points[f"pull_up{vdd:g}"].ids, starter_sizes.pull_up)
                parts_now = supply_parts(state, w.copies, threshold)
                supply = sum(parts_now.values())
                supplies_at.append(((corner, vdd, celsius), supply))
                thresholds[corner, vdd, celsius] = threshold
                if vdd in (spec.vdd_min, spec.vdd_max) and celsius in (cold, spec.temp_nominal,
                                                                       hot):
                    startup_rows.append([corner, f"{vdd:g}", f"{celsius:g}",
                                         f"{threshold * 1e9:.1f}", f"{sense * 1e9:.1f}",
                                         f"{sense / threshold:.2f}",
                                         f"{starters[vdd] * 1e6:.2f}", f"{drive * 1e6:.2f}",
                                         f"{state.i_branch * 1e6:.2f}"])
                    if sense < startup.SENSE_MARGIN * threshold:
                        design.miss(f"start-up sense {sense * 1e9:.1f} nA less than "
                                    f"{startup.SENSE_MARGIN:g} times its threshold "
                                    f"{threshold * 1e9:.1f} nA at {corner}, {vdd:g} V, "
                                    f"{celsius:g} C")
                if vdd == spec.supply_current_vdd or celsius == spec.supply_current_temp:
                    supply_rows.append([corner, f"{vdd:g}", f"{celsius:g}"]
                                       + [f"{value * 1e6:.3f}" for value in parts_now.values()]
                                       + [f"{supply * 1e6:.2f}"])
    design.table("VCE of the npn13G2 devices (V), Q3 behind its cascode",
                 ["corner", "T (C)", "Q1", "Q2", "Q3"], vce_rows)
    design.table("Start-up: threshold of the pull-up against the sensed Q3 copy at the "
                 "operating point (0 A in the zero-current state)",
                 ["corner", "vdd (V)", "T (C)", "threshold (nA)", "sense (nA)", "ratio",
                  "starter on (uA)", f"dead-zone drive at {spec.vdd_min:g} V (uA)",
                  "branch (uA)"],
                 startup_rows)
    design.table("Supply current branch by branch (uA)",
                 ["corner", "vdd (V)", "T (C)"] + list(supply_parts(w.nominal, w.copies, 0.0))
                 + ["total"], supply_rows)
    row_condition = ("fast", spec.supply_current_vdd, spec.supply_current_temp)
    row_supply = dict(supplies_at)[row_condition]
    worst_condition, worst_supply = worst(supplies_at, lambda item: item[1])
    if row_supply > spec.supply_current_ua_max * 1e-6:
        design.miss(f"supply current {row_supply * 1e6:.2f} uA at fast, "
                    f"{spec.supply_current_vdd:g} V, {spec.supply_current_temp:g} C above "
                    f"rows.supply_current_ua.max ({spec.supply_current_ua_max:g} uA)")
    design.values["budget"] = dict(
        target_a=w.goals.supply_a, fast_row_a=row_supply, threshold_a=thresholds[row_condition],
        i_p_a=w.nominal.i_p, i_branch_a=w.nominal.i_branch, tail_copy=w.copies[0],
        second_copy=w.copies[1], q3_a=w.q3_typ, worst_a=worst_supply,
        worst_corner=worst_condition[0], worst_vdd_v=worst_condition[1],
        worst_temp_c=worst_condition[2])
    # the dead-zone drive where it stands least above the branch current
    (corner, celsius), starter_on, kicked, branch = worst(
        drives, lambda item: (item[1] + item[2]) / item[3], pick=min)
    design.values["dead_zone"] = dict(
        corner=corner, temp_c=celsius, vdd_v=spec.vdd_min, starter_a=starter_on,
        second_a=kicked, drive_a=starter_on + kicked, branch_a=branch)


def budget_spread(w):
    """The spread budget at the hottest temperature, typ."""
    spec, goals, design, sized, typ = w.spec, w.goals, w.design, w.sized, w.typ
    hot = spec.temp_max
    _, points = w.probes["typ", hot]
    vref = w.hot_state.vref
    array_pct = spread.array_sigma(hot, sized.r3 / sized.r1, sized.r3 / sized.r2, w.m) / vref * 100
    offset_hot = amplifier.offset_sigma(amplifier.PAIR[0] * amplifier.PAIR[1] * 1e12,
                                        w.load[0] * w.load[1] * 1e12,
                                        points["pair"].gm, points[f"load{w.chosen_load}"].gm)
    offset_pct = offset_hot * w.offset_gain / vref * 100
    pair_pct, loop_factor = w.pairs[w.chosen_unit]
    c_gain = abs(core.sensitivity(sized, typ, "typ", hot, "c_error"))
    ab_gain = abs(core.sensitivity(sized, typ, "typ", hot, "ab_error"))
    mirror_pct = pair_pct * math.hypot(c_gain, ab_gain)
    n1, n2, n3 = w.segments
    resistor_terms = []
    for name, count in (("r1_error", n1), ("r2a_error", n2), ("r2b_error", n2), ("r3_error", n3)):
        sigma = w.material.matching / math.sqrt(WIDTH * w.length * count)
        resistor_terms.append(abs(core.sensitivity(sized, typ, "typ", hot, name)) * sigma * 100)
    resistor_pct = math.sqrt(sum(term ** 2 for term in resistor_terms))
    total_pct = math.sqrt(array_pct ** 2 + offset_pct ** 2 + mirror_pct ** 2 + resistor_pct ** 2)
    design.values["spread"] = dict(
        temp_c=hot, array_q1_current_a=w.hot_state.i_p, array_pct=array_pct,
        offset_sigma_mv=offset_hot * 1e3, offset_gain=w.offset_gain, offset_pct=offset_pct,
        mirror_pair_pct=pair_pct, mirror_pct=mirror_pct, resistor_pct=resistor_pct,
        total_pct=total_pct, limit_pct=spec.spread_3sigma_pct_max / 3)
    design.table(f"Spread budget, sigma/mean of vref at typ, {hot:g} C (M = {w.m})",
                 ["part", "sigma (%)"], [
                     ["array, (R3/R1 + R3/R2) and R3/R1 terms", f"{array_pct:.3f}"],
                     [f"amplifier offset {offset_hot * 1e3:.3f} mV x {w.offset_gain:.2f}",
                      f"{offset_pct:.3f}"],
                     [f"mirror pairs ({pair_pct:.3f} % each, degeneration gm Rs "
                      f"{loop_factor:.2f})", f"{mirror_pct:.3f}"],
                     ["resistors R1, R2a, R2b, R3", f"{resistor_pct:.3f}"],
                     ["total", f"{total_pct:.3f}"],
                     ["rows.spread_3sigma_pct.max / 3", f"{spec.spread_3sigma_pct_max / 3:.3f}"]])
    share = "of the block's share of rows.spread_3sigma_pct.max"
    if array_pct > goals.array_pct:
        design.miss(f"array spread {array_pct:.3f} % above {goals.array_pct:.3f} % "
                    f"({ARRAY_SHARE:g} {share})")
    if pair_pct > goals.mirror_pct:
        design.miss(f"mirror pair sigma {pair_pct:.3f} % above {goals.mirror_pct:.3f} % "
                    f"({MIRROR_SHARE:g} {share})")
    if total_pct > goals.spread_pct:
        design.miss(f"block spread {total_pct:.3f} % above {goals.spread_pct:.3f} % "
                    f"({SAMPLING_SHARE:g} of rows.spread_3sigma_pct.max / 3)")


def size_kick(w):
    """The kick that lifts the second stage's gate, sized from Cc."""
    spec = w.spec
    _, points = w.probes["typ", spec.temp_nominal]
    w.kick, kick_current = startup.kick(w.cc, points["second"].vgs, spec.startup_us_max * 1e-6,
                                        points["kick"].ids)
    w.design.values["startup"] = dict(kick_a=kick_current)


def startup_conditions(spec):
    """Every condition of the start-up row: corner, temperature end, supply end, ramp and
    hold, in the startup bench's order of names."""
    return [startup.Condition(corner, celsius, vdd, ramp, hold)
            for corner in core.CORNERS for hold in (0, 1) for ramp in spec.startup_ramps
            for celsius in (spec.temp_min, spec.temp_max)
            for vdd in (spec.vdd_min, spec.vdd_max)]


def startup_parts(w):
    """The kick, filter and loop parts (s) of the start-up from the held state, by corner,
    temperature and supply, from probes of the drawn kick and tail and a transient of the
    filter alone."""
    spec = w.spec
    band = math.log(100 / spec.startup_band_pct)
    stop = startup.FILTER_SPAN * spec.startup_us_max * 1e-6
    cap_side = TAIL_FILTER_CAP_SIDE
    parts = {}
    for corner in core.CORNERS:
        for celsius in (spec.temp_min, spec.temp_max):
            state, points = w.probes[corner, celsius]
            scale = w.material.segment(w.length, WIDTH, corner, celsius) / w.unit_ohm
            degeneration = state.i_branch * w.rs * scale
            vo1 = points["second"].vgs
            biases = [mosfet.Bias("tail_full", "pmos", *w.unit, 1.0, current=state.i_branch,
                                  vsb=degeneration),
                      mosfet.Bias("tail_share", "pmos", *w.unit, 1.0,
                                  current=startup.TAIL_SHARE * state.i_branch,
                                  vsb=startup.TAIL_SHARE * degeneration)]
            biases += [mosfet.Bias(f"kick{vdd:g}", "nmos", *w.kick, vdd - vo1,
                                   vgs=startup.KICK_DRIVE)
                       for vdd in (spec.vdd_min, spec.vdd_max)]
            probed = mosfet.probe(w.kit_root, corner, celsius, biases, w.folder / "startup")
            full = probed["tail_full"].vgs
            swing = startup.swing(full, probed["tail_share"].vgs, degeneration)
            vbp_drop = degeneration + full
            cases = [(vdd, vdd - vbp_drop, vdd - vbp_drop + swing)
                     for vdd in (spec.vdd_min, spec.vdd_max)]
            text = startup.filter_deck(kit.corner_lines(w.kit_root, corner), celsius,
                                       w.sizes["tail_filter"], cap_side, cases, stop)
            values = ngspice.run(text, w.folder / "startup",
                                 name=f"filter_{corner}_{celsius:g}.cir",
                                 osdi=kit.osdi_files(w.kit_root))
            times = startup.filter_times(values, len(cases))
            unity = w.loop_values[condition_key(corner, celsius)].unity_hz
            for (vdd, vbp, _), filter_time in zip(cases, times):
                parts[corner, celsius, vdd] = dict(
                    kick=w.cc * vo1 / probed[f"kick{vdd:g}"].ids, filter=filter_time,
                    loop=band / (2 * math.pi * unity), swing=swing, vbp=vbp, vo1=vo1,
                    kick_a=probed[f"kick{vdd:g}"].ids, unity_hz=unity)
    return parts


def estimate_startup(w):
    """The start-up estimate at every condition of the row, and its worst condition with the
    parts there."""
    spec = w.spec
    parts = startup_parts(w)
    estimates, rows = [], []
    for condition in startup_conditions(spec):
        part = parts[condition.corner, condition.celsius, condition.vdd]
        seconds = startup.settle(part["kick"], part["filter"], part["loop"],
                                 startup.ramp_seconds(condition.ramp), condition.hold)
        estimates.append((condition, seconds))
    condition, seconds = startup.worst(estimates)
    part = dict(parts[condition.corner, condition.celsius, condition.vdd])
    part["lift"] = startup.lift(part["kick"], startup.ramp_seconds(condition.ramp))
    w.startup_worst = (condition, seconds, part)
    for corner, celsius, vdd in parts:
        found = parts[corner, celsius, vdd]
        rows.append([corner, f"{vdd:g}", f"{celsius:g}", f"{found['vbp']:.3f}",
                     f"{found['swing']:.3f}", f"{found['kick'] * 1e6:.1f}",
                     f"{found['filter'] * 1e6:.1f}", f"{found['loop'] * 1e6:.1f}"])
    w.design.table("Start-up parts: the kick lifting Cc, the tail's gate falling through the "
                   "filter from vdd to vbp plus the swing that halves the tail's current, and "
                   "the loop into the band (us)",
                   ["corner", "vdd (V)", "T (C)", "vbp (V)", "swing (V)", "kick", "filter",
                    "loop"], rows)
    by_condition = {}
    for item, value in estimates:
        by_condition.setdefault((item.corner, item.celsius, item.vdd), []).append(
            f"{value * 1e6:.1f}")
    names = [f"hold={item.hold} ramp={item.ramp}" for item, _ in estimates
             if (item.corner, item.celsius, item.vdd) == (condition.corner, condition.celsius,
                                                          condition.vdd)]
    w.design.table("Start-up estimate at each condition (us)",
                   ["corner", "vdd (V)", "T (C)"] + names,
                   [[corner, f"{vdd:g}", f"{celsius:g}"] + values
                    for (corner, celsius, vdd), values in by_condition.items()])
    w.design.table(f"Start-up estimate at its worst condition, {condition.name}",
                   ["part", "us"],
                   [["the kick's lift that the ramp has not done", f"{part['lift'] * 1e6:.1f}"],
                    ["Cc moved by the kick (and the pull-back after the overshoot)",
                     f"{part['kick'] * 1e6:.1f}"],
                    ["the tail's filter", f"{part['filter'] * 1e6:.1f}"],
                    ["the loop into the band", f"{part['loop'] * 1e6:.1f}"],
                    ["total", f"{seconds * 1e6:.1f}"],
                    [f"{STARTUP_SHARE:g} of {startup_key(spec)}",
                     f"{STARTUP_SHARE * spec.startup_us_max:g}"]])
    w.design.values["startup"].update(
        worst_condition=condition.name, worst_key=condition.key, worst_us=seconds * 1e6,
        worst_lift_us=part["lift"] * 1e6, worst_kick_us=part["kick"] * 1e6,
        worst_filter_us=part["filter"] * 1e6, worst_loop_us=part["loop"] * 1e6,
        worst_vo1_v=part["vo1"], worst_kick_current_a=part["kick_a"], worst_vbp_v=part["vbp"],
        worst_swing_v=part["swing"], worst_unity_hz=part["unity_hz"],
        filter_speed=w.filter_speed,
        conditions={item.key: round(value * 1e6, 3) for item, value in estimates})


def size_for_startup(w, sized):
    """Where the worst start-up estimate lies above STARTUP_SHARE of the row, draw the tail
    filter's PMOS faster and size again with the same copies (sized(copies, filter_speed)
    gives the Work), at most STARTUP_STEPS times. A step that brings a binding miss that the
    sizing had not is not taken, and a start-up estimate still above the row is a miss that
    names what blocked it."""
    spec = w.spec
    aim = STARTUP_SHARE * spec.startup_us_max * 1e-6
    rows, blocked = [], None
    # only the drawn copies are estimated, rather than each candidate of choose_copies
    estimate_startup(w)
    for step in range(STARTUP_STEPS + 1):
        condition, seconds, part = w.startup_worst
        rows.append([f"{step}", f"{w.filter_speed:.3g}", condition.name,
                     f"{seconds * 1e6:.1f}"])
        if seconds <= aim:
            break
        if step == STARTUP_STEPS:
            blocked = f"{STARTUP_STEPS} steps of resizing"
            break
        others = seconds - part["filter"]
        if others >= aim:
            blocked = (f"the parts that a faster filter leaves ({others * 1e6:.1f} us: the "
                       f"kick {(part['kick'] + part['lift']) * 1e6:.1f} us and the loop's "
                       f"settling {part['loop'] * 1e6:.1f} us, which Cc sets for the "
                       f"loop-margin target)")
            break
        # the filter's part falls about as its W/L grows; aim it at what the others leave
        factor = min(part["filter"] / (aim - others), STARTUP_STEP_LIMIT)
        faster = sized(w.copies, w.filter_speed * factor)
        supply_rejection(faster)
        estimate_startup(faster)
        new = [miss for miss in faster.design.misses if miss not in w.design.misses]
        if new:
            blocked = f"a faster filter, which misses: {'; '.join(new)}"
            break
        w = faster
    w.design.table(f"Start-up sizing: the tail filter drawn faster until the worst estimate "
                   f"lies within {STARTUP_SHARE:g} of {startup_key(spec)} "
                   f"({STARTUP_SHARE * spec.startup_us_max:g} us)",
                   ["step", "filter speed", "worst condition", "estimate (us)"], rows)
    condition, seconds, _ = w.startup_worst
    found = startup_miss(seconds * 1e6, spec)
    if found:
        found = f"{found} at {condition.name}" + (f"; blocked by {blocked}" if blocked else "")
        (w.design.stretch_miss if spec.startup_stretch else w.design.miss)(found)
    return w


def startup_key(spec):
    """Where the specification keeps its start-up limit: a binding row or a goal."""
    return f"{'stretch' if spec.startup_stretch else 'rows'}.startup_us.max"


def startup_miss(estimate_us, spec):
    """The miss of a start-up estimate above the specification's limit, or None."""
    if estimate_us > spec.startup_us_max:
        return (f"start-up estimate {estimate_us:.1f} us above {startup_key(spec)} "
                f"({spec.startup_us_max:g} us)")
    return None


def drawn_devices(w):
    """Every MOS device as drawn, by its key in the design file."""
    mirror, unit = w.mirror, w.unit
    tail_copy, second_copy = w.copies
    return {
        "unit": unit, "diode_unit": mirror.copy(unit, second_copy),
        "tail_unit": mirror.copy(unit, tail_copy), "cascode": mirror.cascode,
        "diode_cascode": mirror.copy(mirror.cascode, second_copy), "pair": amplifier.PAIR,
        "load": w.load, "second": w.sizes["second"], "q3_cascode": w.sizes["q3_cascode"],
        "ptat_diode": w.sizes["ptat_diode"], "sense_diode": w.starter.sense_diode,
        "sense_mirror": w.starter.sense_mirror, "pull_up": w.starter.pull_up,
        "starter": w.starter_size, "kick": w.kick, "tail_filter": w.sizes["tail_filter"],
        "filter_clamp": FILTER_CLAMP}


def estimate_area(w):
    """The area before routing, and the white noise of R3."""
    spec, mirror = w.spec, w.mirror
    tail_copy, second_copy = w.copies
    array_area = array.sites_across(w.side) ** 2 * SITE[0] * SITE[1]
    degeneration_segments = (3 * mirror.segments + mirror.copy_segments(second_copy)
                             + mirror.copy_segments(tail_copy))
    segments = len(w.order) + degeneration_segments + w.rc_segments
    resistor_area = segments * (WIDTH + 1e-6) * (w.length + 2e-6)
    drawn = drawn_devices(w)
    # the PTAT diode has a twin in the sense copy
    mos_devices = list(drawn.values()) + [drawn["unit"]] * 2 + [drawn["cascode"]] * 2 + \
        [drawn["pair"], drawn["load"], drawn["ptat_diode"]]
    mos_area = sum((width + 1e-6) * (length + 1.5e-6) for width, length in mos_devices)
    cap_area = (w.cap_side + 2e-6) ** 2 + (TAIL_FILTER_CAP_SIDE + 2e-6) ** 2
    q3_area = Q3_DEVICES * SITE[0] * SITE[1] * 1e12
    balancing_area = (w.balancing * (SITE[0] + (core.BALANCING_NX - 1) * EMITTER_PITCH)
                      * SITE[1] * 1e12)
    area = (array_area + resistor_area + mos_area + cap_area) * 1e12 + q3_area + balancing_area
    w.design.values["area"] = dict(array_um2=array_area * 1e12,
                                   resistors_um2=resistor_area * 1e12, mos_um2=mos_area * 1e12,
                                   capacitor_um2=cap_area * 1e12, q3_um2=q3_area,
                                   balancing_um2=balancing_area, total_um2=area)
    kt = bandgap.BOLTZMANN * float(bandgap.kelvin(spec.temp_nominal))
    band = noise_band(spec)
    white = math.sqrt(4 * kt * w.sized.r3 * (band[1] - band[0])) * 1e6
    w.design.table("Area before routing and noise", ["part", "value"], [
        ["array (um2)", f"{array_area * 1e12:.0f}"],
        ["resistors (um2)", f"{resistor_area * 1e12:.0f}"],
        ["MOS (um2)", f"{mos_area * 1e12:.0f}"], ["Cc (um2)", f"{cap_area * 1e12:.0f}"],
        ["Q3 (um2)", f"{q3_area:.0f}"],
        [f"{w.balancing} balancing devices (um2)", f"{balancing_area:.0f}"],
        ["total (um2)", f"{area:.0f}"],
        [f"R3 thermal noise, {band[0]:g} to {band[1]:g} Hz (uVrms)", f"{white:.3f}"],
        ["flicker of mirror and pair", "not estimated; the noise bench measures it"]])
    if spec.area_mm2_max is not None and area > spec.area_mm2_max * 1e6:
        w.design.stretch_miss(f"area {area:.0f} um2 above stretch.area_mm2.max "
                              f"({spec.area_mm2_max * 1e6:.0f} um2)")
    if spec.noise_uvrms_max is not None and white > spec.noise_uvrms_max:
        w.design.stretch_miss(f"R3's thermal noise {white:.2f} uVrms alone above "
                              f"stretch.noise_uvrms.max ({spec.noise_uvrms_max:g} uVrms)")


def record(w):
    """The sizes for the schematic and the layout, and the benches' starting values."""
    spec, values = w.spec, w.design.values
    values["array"] = dict(side=w.side, m=w.m, ratio=w.ratio, q3_devices=Q3_DEVICES)
    values["devices"] = drawn_devices(w)
    values["fixed"] = dict(FIXED)
    values["compensation"] = dict(
        cc_side_um=w.cap_side * 1e6, cc_f=w.cc, rc_segments=w.rc_segments,
        rc_ohm=w.rc_segments * w.unit_ohm, tail_filter_cap_side_um=TAIL_FILTER_CAP_SIDE * 1e6,
        tail_filter_cap_f=TAIL_FILTER_CAP_SIDE ** 2 * float(kit.CAP_DENSITY),
        bias_units_on_vbp=BIAS_UNITS, least_model_margin_deg=w.least_margin,
        least_model_gain_db=w.least_gain)
    values["loop"] = {key: dict(gain_db=value.gain_db, unity_hz=value.unity_hz,
                                phase_margin_deg=value.phase_margin,
                                dominant_hz=value.dominant_hz,
                                vbp_pole_hz=value.vbp_pole_hz, zero_hz=value.zero_hz)
                      for key, value in w.loop_values.items()}

    # starting values for the benches' .nodeset at typ and the nominal temperature; nodes that follow the supply
    # are given as drops below vdd, so that one deck starts well at every supply
    state, points = w.probes["typ", spec.temp_nominal]
    vbp_drop = state.i_branch * w.rs + points[f"unit{w.chosen_unit}"].vgs
    values["nodeset"] = dict(
        vbp_v=spec.vdd_nominal - vbp_drop, vbp_below_vdd_v=vbp_drop,
        vbc_below_vdd_v=vbp_drop + points["cascode"].vgs,
        vbpp_below_vdd_v=points["ptat_diode"].vgs,
        vo1_v=points["second"].vgs, d1_v=points[f"load{w.chosen_load}"].vgs,
        tail_v=state.vbe1 + points["pair"].vgs, va_v=state.vbe1, vb_v=state.vbe1,
        vq2_v=state.vbe1 - state.dvbe, vref_v=state.vref)
    values["bench"] = bench_values(w)


def bench_values(w):
    """The figures that the benches take from the specification, and the guard's least
    vdd - vbpp: a share of the PTAT diode's least drop at its current over the corners and
    temperatures, far above its drop when it carries leakage alone. The power cycle's supply
    falls as fast as the start-up row's fastest ramp rises."""
    spec = w.spec
    least_drop = min(points["ptat_diode"].vgs for _, points in w.probes.values())
    return dict(vref_v=spec.vref, headroom_v=round(HEADROOM_SHARE * least_drop, 3),
                vdd_min_v=spec.vdd_min, vdd_nominal_v=spec.vdd_nominal, vdd_max_v=spec.vdd_max,
                temp_min_c=spec.temp_min, temp_nominal_c=spec.temp_nominal,
                temp_max_c=spec.temp_max,
                psrr_hz=spec.psrr_frequency_hz, noise_band_hz=list(noise_band(spec)),
                band_pct=spec.startup_band_pct, startup_limit_s=spec.startup_us_max * 1e-6,
                fall_s=min(startup.ramp_seconds(ramp) for ramp in spec.startup_ramps))


def noise_band(spec):
    return spec.noise_band_hz or NOISE_BAND
