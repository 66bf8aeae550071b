# Sizing of the current-mode reference

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from obeyspec import amplifier, array, bandgap, benches, core, kit, mosfet, spread
from obeyspec.render import render, write_text

# design targets of the first sizing
I_P = 1e-6                 # Q1 current at typ, 27 C
DENSITY_MIN = 40e-9        # least Q1 device current at 125 C
DEGENERATION = 0.3         # V across each mirror resistor
WIDTH = 1e-6               # resistor segment width
SUPPLY_TARGET = 13.5e-6    # at fast, vdd max, 125 C
SPREAD_TARGET = 0.85       # % sigma/mean of the block at 125 C
ARRAY_TARGET = 0.70        # % sigma/mean of the array at 125 C
OFFSET_TARGET = 0.3e-3     # V, amplifier input offset sigma
MIRROR_TARGET = 0.15       # % sigma of each mirror pair
LOOP_GAIN_TARGET = 55.0    # dB at 1 kHz
MARGIN_TARGET = 45.0       # degrees
# The loop bench on the schematic read 14 to 16 degrees less margin than the model at
# -40 C (2026-12-25), so the model must keep this much above the target.
MARGIN_GUARD = 22.0        # degrees
VCE_LIMIT = 1.0            # V, every npn13G2
BIAS_UNITS = 4             # the bias cell's zero-TC copies on vbp
HBT_CAP = 2.2e-15          # emitter junction capacitance of one npn13G2 at these currents
SITE = (5.8e-6, 6.21e-6)   # array device pitch as drawn

# fixed devices: (w, l) in metres
UNIT = (5e-6, 10e-6)
CASCODE = (10e-6, 1e-6)
PAIR = (80e-6, 14e-6)
Q3_DEVICES = 3
Q3_CASCODE = (2e-6, 2e-6)
PTAT_DIODE = (0.3e-6, 60e-6)
SENSE_DIODE = (0.5e-6, 5e-6)
SENSE_MIRROR = (1e-6, 5e-6)
PULL_UP = (0.3e-6, 600e-6)
STARTER = (0.3e-6, 50e-6)
STARTER_VDS = 0.6   # vbc in a dead-zone state
# low-pass ahead of the tail's gate: a PMOS fully on as the resistor, a MIM to vdd
TAIL_FILTER = (0.3e-6, 50e-6)
TAIL_FILTER_CAP_SIDE = 26e-6
TAIL_FILTER_VBP_DROP = 1.6   # vdd - vbp, about, for the filter's gate drive
SECOND_LENGTH = 10e-6
LOAD_LENGTHS = (8e-6, 12e-6, 16e-6, 20e-6, 24e-6, 32e-6, 40e-6)
CAP_SIDES = tuple(side * 1e-6 for side in range(14, 82, 2))
RC_SEGMENTS = tuple(range(0, 25))
TC_TEMPS = tuple(float(t) for t in range(-40, 126, 5))


class SizingError(ValueError):
    pass


@dataclass
class Design:
    name: str
    command: str
    values: dict = field(default_factory=dict)
    tables: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def table(self, title, header, rows):
        self.tables.append((title, header, rows))

    def miss(self, text):
        self.misses.append(text)


def conditions(spec):
    """Every corner at each supply end and each temperature end, then the nominal point."""
    points = [(corner, vdd, temp) for corner in core.CORNERS
              for vdd in (spec.vdd_min, spec.vdd_max)
              for temp in (spec.temp_min, spec.temp_max)]
    return [("typ", spec.vdd_nominal, spec.temp_nominal)] + points


def quantise(r1, r2, r3, material, counts=range(4, 17)):
    """Choose the unit segment and the segment counts for the smallest ratio error."""
    best = None
    for n1 in counts:
        unit = r1 / n1
        n2, n3 = round(r2 / unit), round(r3 / unit)
        error = max(abs(n2 / n1 - r2 / r1) / (r2 / r1), abs(n3 / n1 - r3 / r1) / (r3 / r1))
        if best is None or error < best[0] - 1e-4:
            best = (error, n1, n2, n3, unit)
    error, n1, n2, n3, unit = best

    # length of the segment from the kit's formula at typ, 27 C
    per_metre = material.sheet["typ"] / (WIDTH + material.width_bias)
    length = (unit - material.contact / WIDTH) / per_metre
    length = round(length * 1e8) / 1e8
    return n1, n2, n3, length, error


def interleave(counts):
    """One row of segments, each resistor spread along it, with a dummy at each end."""
    total = sum(counts.values())
    order = []
    placed = {name: 0 for name in counts}
    for slot in range(total):
        # take the resistor that is furthest behind its even share
        name = max(counts, key=lambda key: (counts[key] * (slot + 1) / total - placed[key], key))
        placed[name] += 1
        order.append(name)
    return ["dummy"] + order + ["dummy"]


def condition_key(corner, celsius, vdd=None):
    """A bare TOML key for one condition, such as typ_3v3_27c or typ_-40c where the value
    holds at every supply (a dot would nest tables)."""
    supply = "" if vdd is None else f"_{vdd:.1f}".replace(".", "v")
    return f"{corner}{supply}_{celsius:g}c"


def starter_too_weak(starter, branch):
    """The starter, fully on, must carry the whole branch current, so that with the
    amplifier's second stage off the core is driven out of the dead zone."""
    if not (isinstance(starter, float) and isinstance(branch, float)
            and starter >= 0 and branch > 0):
        raise SizingError(f"start-up check: starter {starter!r} A and branch {branch!r} A "
                          f"must be a current and a positive current")
    return starter < branch


def second_size(width, length):
    """MN5 carries twice a load device's current at its current density, on a shorter
    gate so that it loads the first stage's output less."""
    return (round(2 * width * SECOND_LENGTH / length * 1e8) / 1e8, SECOND_LENGTH)


def size(spec, devices, kit_root, ratio=8, resistor="rppd", command="obeyspec size ref",
         folder=Path("build") / "size_ref", side=None):
    if resistor not in core.MATERIALS:
        raise SizingError(f"--resistor {resistor!r}: choose rppd or rhigh")
    material = core.MATERIALS[resistor]
    design = Design(spec.name, command)
    typ = devices["typ"]
    hot, cold = spec.temp_max, spec.temp_min

    # dVbe of the pair at 27 and 125 C
    rows = []
    for celsius in (27.0, hot):
        kelvins = bandgap.kelvin(celsius)
        ideal = float(bandgap.dvbe_ideal(celsius, ratio))
        fitted = float(bandgap.dvbe_law(kelvins, typ.n0, typ.n1, ratio))
        rows.append([f"{celsius:g}", f"{ideal * 1e3:.2f}", f"{fitted * 1e3:.2f}",
                     f"{(fitted / ideal - 1) * 100:.2f}"])
    design.table("dVbe of the 1:8 pair at typ", ["T (C)", "VT ln n (mV)", "fitted (mV)",
                                                 "above (%)"], rows)

    # choose the side of the array from the spread at 125 C
    r1 = float(bandgap.dvbe_law(bandgap.kelvin(27.0), typ.n0, typ.n1, ratio)) / I_P
    trial_side = side or 1
    while True:
        m = trial_side ** 2
        base = core.Core(r1, 8.0 * r1, 2.0 * r1, m, ratio, material, WIDTH)
        k = core.zero_tc_ratio(base, typ, TC_TEMPS)
        trial = replace(base, r2=k * r1)
        state = core.solve(trial, typ, "typ", 27.0)
        trial = replace(trial, r3=spec.vref / state.i_branch)
        hot_state = core.solve(trial, typ, "typ", hot)
        array_pct = spread.array_sigma(hot, trial.r3 / trial.r1, trial.r3 / trial.r2, m) \
            / hot_state.vref * 100
        if side is not None or (array_pct <= ARRAY_TARGET) or trial_side >= 9:
            break
        trial_side += 1
    side = trial_side

    # quantise onto one unit segment
    n1, n2, n3, length, quant_error = quantise(trial.r1, trial.r2, trial.r3, material)
    unit_ohm = float(material.segment(length, WIDTH))
    sized = replace(trial, r1=n1 * unit_ohm, r2=n2 * unit_ohm, r3=n3 * unit_ohm)
    m = side ** 2

    # predictions at typ
    states = core.sweep(sized, typ, "typ", TC_TEMPS)
    nominal = core.solve(sized, typ, "typ", 27.0)
    tc = core.box_tc(states, nominal.vref)
    t0, v0 = core.peak(sized, typ, "typ", cold, hot)
    hot_state = core.solve(sized, typ, "typ", hot)
    cold_state = core.solve(sized, typ, "typ", cold)
    design.values["core"] = dict(
        r1_ohm=sized.r1, r2_ohm=sized.r2, r3_ohm=sized.r3, ratio_r2_r1=sized.r2 / sized.r1,
        ratio_r2_r1_unrounded=k, ratio_r3_r2=sized.r3 / sized.r2, i_p_a=nominal.i_p,
        i_branch_a=nominal.i_branch, vbe1_v=nominal.vbe1, dvbe_v=nominal.dvbe,
        vref_v=nominal.vref, t0_c=t0, vref_t0_v=v0, tc_ppm=tc,
        vref_cold_v=cold_state.vref, vref_hot_v=hot_state.vref)
    design.table("Zero TC at typ", ["quantity", "value"], [
        ["R2/R1 (unrounded, in-circuit slopes)", f"{k:.4f}"],
        ["R2/R1 (segments)", f"{n2}/{n1} = {n2 / n1:.4f}"],
        ["R3/R2", f"{sized.r3 / sized.r2:.4f}"],
        ["T0 (C)", f"{t0:.1f}"], ["vref at T0 (V)", f"{v0:.5f}"],
        ["vref at 27 C (V)", f"{nominal.vref:.5f}"],
        ["vref at -40 / 125 C (V)", f"{cold_state.vref:.5f} / {hot_state.vref:.5f}"],
        ["box TC, -40 to 125 C (ppm/C)", f"{tc:.1f}"]])
    if tc > spec.tc_ppm_per_c_max:
        design.miss(f"box TC {tc:.1f} ppm/C above {spec.tc_ppm_per_c_max:g}")

    # resistors
    degeneration = max(1, round(DEGENERATION / (nominal.i_branch * unit_ohm)))
    design.values["resistors"] = dict(
        material=resistor, width_um=WIDTH * 1e6, segment_um=length * 1e6,
        segment_ohm=unit_ohm, r1_segments=n1, r2a_segments=n2, r2b_segments=n2,
        r3_segments=n3, degeneration_segments=degeneration, ratio_error_pct=quant_error * 100)
    order = interleave({"R1": n1, "R2A": n2, "R2B": n2, "R3": n3})
    design.values["resistors"]["row"] = order
    design.table("Resistors", ["resistor", "segments", "ohm at typ, 27 C"], [
        ["unit segment", f"w {WIDTH * 1e6:g} um, l {length * 1e6:.2f} um", f"{unit_ohm:.0f}"],
        ["R1", n1, f"{sized.r1:.0f}"], ["R2a", n2, f"{sized.r2:.0f}"],
        ["R2b", n2, f"{sized.r2:.0f}"], ["R3", n3, f"{sized.r3:.0f}"],
        ["mirror degeneration (each)", degeneration, f"{degeneration * unit_ohm:.0f}"],
        ["row", f"{len(order)} sites with the end dummies", ""]])

    # device current of Q1 at every corner and temperature
    rows = []
    for corner in core.CORNERS:
        for celsius in (cold, 27.0, hot):
            state = core.solve(sized, devices[corner], corner, celsius)
            rows.append([corner, f"{celsius:g}", f"{state.i_p * 1e9:.0f}",
                         f"{state.device_current * 1e9:.1f}"])
            if celsius == hot and state.device_current < DENSITY_MIN:
                design.miss(f"Q1 device current {state.device_current * 1e9:.1f} nA at "
                            f"{corner}, {celsius:g} C is below {DENSITY_MIN * 1e9:.0f} nA")
    design.table("Q1 current", ["corner", "T (C)", "Q1 (nA)", "a device (nA)"], rows)

    # amplifier and devices, probed at each corner and temperature
    loads = [(l / 2, l) for l in LOAD_LENGTHS]
    probes = {}
    for corner in core.CORNERS:
        for celsius in (cold, 27.0, hot):
            state = core.solve(sized, devices[corner], corner, celsius)
            current = state.i_branch
            q3 = Q3_DEVICES * state.device_current
            biases = [mosfet.Bias("unit", "pmos", *UNIT, 1.0, current=current),
                      mosfet.Bias("cascode", "pmos", *CASCODE, 1.0, current=current),
                      mosfet.Bias("pair", "pmos", *PAIR, 0.6, current=current / 2),
                      mosfet.Bias("q3_cascode", "nmos", *Q3_CASCODE, 1.0, current=q3),
                      mosfet.Bias("ptat_diode", "pmos", *PTAT_DIODE, 1.5, current=q3)]
            for index, (w, l) in enumerate(loads):
                biases.append(mosfet.Bias(f"load{index}", "nmos", w, l, 0.8, current=current / 2))
                biases.append(mosfet.Bias(f"second{index}", "nmos", *second_size(w, l), 0.7,
                                          current=current))
            for vdd in (spec.vdd_min, spec.vdd_nominal, spec.vdd_max):
                biases.append(mosfet.Bias(f"pull_up{vdd:g}", "pmos", *PULL_UP, vdd, vgs=vdd))
            biases.append(mosfet.Bias("starter", "nmos", *STARTER, STARTER_VDS,
                                      vgs=spec.vdd_min))
            # the filter's PMOS sits between vbp and the tail's gate, its gate on vss
            biases.append(mosfet.Bias("tail_filter", "pmos", *TAIL_FILTER, 0.01,
                                      vgs=spec.vdd_min - TAIL_FILTER_VBP_DROP))
            probes[corner, celsius] = (state, mosfet.probe(kit_root, corner, celsius, biases,
                                                           Path(folder) / "mos"))

    # load length from the offset at typ, 27 C
    state, points = probes["typ", 27.0]
    offsets = [amplifier.offset_sigma(PAIR[0] * PAIR[1] * 1e12, w * l * 1e12, points["pair"].gm,
                                      points[f"load{index}"].gm)
               for index, (w, l) in enumerate(loads)]
    chosen = next((index for index, sigma in enumerate(offsets) if sigma <= OFFSET_TARGET),
                  len(loads) - 1)
    load = loads[chosen]
    offset = offsets[chosen]
    if offset > OFFSET_TARGET:
        design.miss(f"amplifier offset sigma {offset * 1e3:.3f} mV above "
                    f"{OFFSET_TARGET * 1e3:.1f} mV")
    rows = []
    for label, key, (w, l), current in (
            ("mirror unit (D, A, B, C, tail)", "unit", UNIT, state.i_branch),
            ("cascode (D, A, B, C)", "cascode", CASCODE, state.i_branch),
            ("pair MP1, MP2", "pair", PAIR, state.i_branch / 2),
            ("load MN3, MN4", f"load{chosen}", load, state.i_branch / 2),
            ("second stage MN5", f"second{chosen}", second_size(*load), state.i_branch),
            ("Q3 cascode", "q3_cascode", Q3_CASCODE, Q3_DEVICES * state.device_current),
            ("PTAT diode and sense copy", "ptat_diode", PTAT_DIODE,
             Q3_DEVICES * state.device_current)):
        point = points[key]
        rows.append([label, f"{w * 1e6:g}/{l * 1e6:g}", f"{current * 1e9:.0f}",
                     f"{point.vgs:.3f}", f"{point.gm_over_id:.1f}", f"{point.gm * 1e6:.2f}"])
    design.table("Devices at typ, 27 C", ["device", "W/L (um)", "I (nA)", "|Vgs| (V)",
                                          "gm/ID (1/V)", "gm (uS)"], rows)

    # loop parts at one condition
    rs = degeneration * unit_ohm
    tail_filter_cap = TAIL_FILTER_CAP_SIDE ** 2 * float(kit.CAP_DENSITY)

    def parts(corner, celsius, cc, rc):
        state, points = probes[corner, celsius]
        kelvins = float(bandgap.kelvin(celsius))
        n_vt = devices[corner].ideality(kelvins) * float(bandgap.thermal_voltage(kelvins))
        scale = material.segment(length, WIDTH, corner, celsius) / unit_ohm
        return dict(
            gm_pair=points["pair"].gm, gds_pair=points["pair"].gds,
            gm_load=points[f"load{chosen}"].gm, gds_load=points[f"load{chosen}"].gds,
            cgg_load=points[f"load{chosen}"].cgg, cgg_second=points[f"second{chosen}"].cgg,
            gm_second=points[f"second{chosen}"].gm, gm_unit=points["unit"].gm,
            cgg_unit=points["unit"].cgg, units_on_vbp=5 + BIAS_UNITS, rs=rs * scale,
            cc=cc, rc=rc * scale, c_out=10e-15, r_a=n_vt / state.i_p, r_b=n_vt / state.i_p,
            r1=sized.r1 * scale, r2=sized.r2 * scale,
            c_a=(m + Q3_DEVICES) * HBT_CAP, c_b=m * ratio * HBT_CAP,
            c_bridge=points["pair"].cgg / 2, tail_units=1.0,
            tail_tau=tail_filter_cap / points["tail_filter"].gds)

    # compensation: the most loop gain at 1 kHz that keeps the margin everywhere, or else
    # the largest least margin
    capacitance = float(kit.CAP_DENSITY)
    loop_points = [(c, t) for c in core.CORNERS for t in (cold, hot)] + [("typ", 27.0)]
    best = None
    for cap_side in CAP_SIDES:
        cc = cap_side ** 2 * capacitance
        for segments in RC_SEGMENTS:
            results = [amplifier.analyse(parts(c, t, cc, segments * unit_ohm))
                       for c, t in loop_points]
            worst_gain = min(result.gain_1k_db for result in results)
            worst_margin = min(result.phase_margin for result in results)
            if any(math.isnan(result.phase_margin) for result in results):
                continue
            score = ((1, worst_gain) if worst_margin >= MARGIN_TARGET + MARGIN_GUARD
                     else (0, worst_margin))
            if best is None or score > best[0]:
                best = (score, cap_side, segments)
    if best is None:
        raise SizingError("no compensation gives a unity-gain crossing")
    _, cap_side, rc_segments = best
    cc = cap_side ** 2 * capacitance
    rc = rc_segments * unit_ohm
    # The devices are probed per corner and temperature, so the model gives one result for
    # both supply ends; each row stands for both.
    rows = []
    loop_values = {}
    supplies = f"{spec.vdd_min:g} and {spec.vdd_max:g}"
    for corner in core.CORNERS:
        for celsius in (cold, hot):
            result = amplifier.analyse(parts(corner, celsius, cc, rc))
            loop_values[condition_key(corner, celsius)] = result
            rows.append([corner, supplies, f"{celsius:g}", f"{result.dominant_hz:.0f}",
                         f"{result.vbp_pole_hz / 1e3:.0f}", f"{result.zero_hz / 1e3:.0f}",
                         f"{result.unity_hz / 1e3:.0f}", f"{result.gain_1k_db:.1f}",
                         f"{result.phase_margin:.1f}"])
            if result.gain_1k_db < LOOP_GAIN_TARGET:
                design.miss(f"loop gain {result.gain_1k_db:.1f} dB at 1 kHz below "
                            f"{LOOP_GAIN_TARGET:g} dB at {corner}, {supplies} V, {celsius:g} C")
            if result.phase_margin < MARGIN_TARGET:
                design.miss(f"phase margin {result.phase_margin:.1f} degrees below "
                            f"{MARGIN_TARGET:g} at {corner}, {supplies} V, {celsius:g} C")
    nominal_loop = amplifier.analyse(parts("typ", 27.0, cc, rc))
    loop_values[condition_key("typ", 27.0, spec.vdd_nominal)] = nominal_loop
    rows.insert(0, ["typ", f"{spec.vdd_nominal:g}", "27", f"{nominal_loop.dominant_hz:.0f}",
                    f"{nominal_loop.vbp_pole_hz / 1e3:.0f}", f"{nominal_loop.zero_hz / 1e3:.0f}",
                    f"{nominal_loop.unity_hz / 1e3:.0f}", f"{nominal_loop.gain_1k_db:.1f}",
                    f"{nominal_loop.phase_margin:.1f}"])
    design.table(f"Loop (Cc {cc * 1e12:.2f} pF, {cap_side * 1e6:g} um square, Rc {rc_segments} "
                 f"segments, {BIAS_UNITS} bias-cell units on vbp)",
                 ["corner", "vdd (V)", "T (C)", "dominant (Hz)", "vbp pole (kHz)", "zero (kHz)",
                  "unity (kHz)", "gain at 1 kHz (dB)", "margin (deg)"], rows)

    # PSRR left by the cascoded output branch, beside the loop
    _, points = probes["typ", 27.0]
    r_unit = (1 + points["unit"].gm * rs) / points["unit"].gds
    r_out = r_unit * (1 + points["cascode"].gm / points["cascode"].gds)
    branch_psrr = 20 * math.log10(r_out / sized.r3)
    loop_psrr = nominal_loop.gain_1k_db - 8.0
    design.table("PSRR at 1 kHz, typ, 27 C", ["part", "dB"], [
        ["output branch alone (R3 against its cascoded source)", f"{branch_psrr:.1f}"],
        ["loop gain at 1 kHz less 8 dB", f"{loop_psrr:.1f}"],
        ["estimate (the lesser)", f"{min(branch_psrr, loop_psrr):.1f}"]])
    if min(branch_psrr, loop_psrr) < spec.psrr_db_min:
        design.miss(f"PSRR estimate {min(branch_psrr, loop_psrr):.1f} dB at 1 kHz below "
                    f"{spec.psrr_db_min:g} dB")

    # VCE of every npn13G2, and the start-up's threshold
    vce_rows, startup_rows, supply_rows = [], [], []
    worst_supply = 0.0
    for corner in core.CORNERS:
        for celsius in (cold, 27.0, hot):
            state, points = probes[corner, celsius]
            tail = state.vbe1 + points["pair"].vgs
            vce3 = tail - points["q3_cascode"].vgs
            vce_rows.append([corner, f"{celsius:g}", f"{state.vbe1:.3f}",
                             f"{state.vbe1 - state.dvbe:.3f}", f"{vce3:.3f}"])
            for vce, label in ((state.vbe1, "Q1"), (state.vbe1 - state.dvbe, "Q2"), (vce3, "Q3")):
                if vce > VCE_LIMIT or vce < 0.1:
                    design.miss(f"VCE of {label} {vce:.3f} V at {corner}, {celsius:g} C "
                                f"outside 0.1 to {VCE_LIMIT:g} V")
            q3 = Q3_DEVICES * state.device_current
            sense = q3 * (SENSE_MIRROR[0] / SENSE_MIRROR[1]) / (SENSE_DIODE[0] / SENSE_DIODE[1])
            starter = points["starter"].ids
            if starter_too_weak(starter, state.i_branch):
                design.miss(f"start-up device carries {starter * 1e6:.2f} uA at {corner}, "
                            f"{celsius:g} C, less than the branch current "
                            f"{state.i_branch * 1e6:.2f} uA")
            for vdd in (spec.vdd_min, spec.vdd_max):
                threshold = points[f"pull_up{vdd:g}"].ids
                startup_rows.append([corner, f"{vdd:g}", f"{celsius:g}",
                                     f"{threshold * 1e9:.1f}", f"{sense * 1e9:.1f}",
                                     f"{sense / threshold:.2f}", f"{starter * 1e6:.2f}",
                                     f"{state.i_branch * 1e6:.2f}"])
                if sense < 1.5 * threshold:
                    design.miss(f"start-up sense {sense * 1e9:.1f} nA less than 1.5 times its "
                                f"threshold {threshold * 1e9:.1f} nA at {corner}, {vdd:g} V, "
                                f"{celsius:g} C")
                supply = 5 * state.i_branch + 2 * q3 + threshold
                supply_rows.append([corner, f"{vdd:g}", f"{celsius:g}",
                                    f"{state.i_branch * 1e6:.3f}", f"{q3 * 1e9:.0f}",
                                    f"{threshold * 1e9:.0f}", f"{supply * 1e6:.2f}"])
                if (corner, vdd, celsius) == ("fast", spec.vdd_max, hot):
                    worst_supply = supply
    design.table("VCE of the npn13G2 devices (V), Q3 behind its cascode",
                 ["corner", "T (C)", "Q1", "Q2", "Q3"], vce_rows)
    design.table("Start-up: threshold of the pull-up against the sensed Q3 copy at the "
                 "operating point (0 A in the zero-current state)",
                 ["corner", "vdd (V)", "T (C)", "threshold (nA)", "sense (nA)", "ratio",
                  "starter on (uA)", "branch (uA)"],
                 startup_rows)
    design.table("Supply current: five mirror units (D, A, B, C, tail), the Q3 copy twice, "
                 "the start-up pull-up", ["corner", "vdd (V)", "T (C)", "unit (uA)",
                                          "Q3 (nA)", "pull-up (nA)", "total (uA)"], supply_rows)
    if worst_supply > SUPPLY_TARGET:
        design.miss(f"supply current {worst_supply * 1e6:.2f} uA at fast, {spec.vdd_max:g} V, "
                    f"{hot:g} C above {SUPPLY_TARGET * 1e6:g} uA")

    # spread budget at 125 C, typ
    _, points = probes["typ", hot]
    vref = hot_state.vref
    array_pct = spread.array_sigma(hot, sized.r3 / sized.r1, sized.r3 / sized.r2, m) / vref * 100
    offset_gain = abs(core.sensitivity(sized, typ, "typ", hot, "offset", 1e-4)) * vref
    offset_hot = amplifier.offset_sigma(PAIR[0] * PAIR[1] * 1e12, load[0] * load[1] * 1e12,
                                        points["pair"].gm, points[f"load{chosen}"].gm)
    offset_pct = offset_hot * offset_gain / vref * 100
    gm_unit = points["unit"].gm
    vt_unit = amplifier.AVT["pmos"] / math.sqrt(UNIT[0] * UNIT[1] * 1e12)
    resistor_unit = material.matching / math.sqrt(WIDTH * length * degeneration)
    loop_factor = gm_unit * rs
    unit_pct = math.hypot(vt_unit * gm_unit / (1 + loop_factor) / hot_state.i_branch,
                          resistor_unit * loop_factor / (1 + loop_factor)) * 100
    pair_pct = unit_pct * math.sqrt(2)
    c_gain = abs(core.sensitivity(sized, typ, "typ", hot, "c_error"))
    ab_gain = abs(core.sensitivity(sized, typ, "typ", hot, "ab_error"))
    mirror_pct = pair_pct * math.hypot(c_gain, ab_gain)
    resistor_terms = []
    for name, count in (("r1_error", n1), ("r2a_error", n2), ("r2b_error", n2), ("r3_error", n3)):
        sigma = material.matching / math.sqrt(WIDTH * length * count)
        resistor_terms.append(abs(core.sensitivity(sized, typ, "typ", hot, name)) * sigma * 100)
    resistor_pct = math.sqrt(sum(term ** 2 for term in resistor_terms))
    total_pct = math.sqrt(array_pct ** 2 + offset_pct ** 2 + mirror_pct ** 2 + resistor_pct ** 2)
    design.values["spread"] = dict(
        temp_c=hot, array_q1_current_a=hot_state.i_p, array_pct=array_pct,
        offset_sigma_mv=offset_hot * 1e3, offset_gain=offset_gain, offset_pct=offset_pct,
        mirror_pair_pct=pair_pct, mirror_pct=mirror_pct, resistor_pct=resistor_pct,
        total_pct=total_pct)
    design.table(f"Spread budget, sigma/mean of vref at typ, {hot:g} C (M = {m})",
                 ["part", "sigma (%)"], [
                     ["array, (R3/R1 + R3/R2) and R3/R1 terms", f"{array_pct:.3f}"],
                     [f"amplifier offset {offset_hot * 1e3:.3f} mV x {offset_gain:.2f}",
                      f"{offset_pct:.3f}"],
                     [f"mirror pairs ({pair_pct:.3f} % each, degeneration gm Rs "
                      f"{loop_factor:.2f})", f"{mirror_pct:.3f}"],
                     ["resistors R1, R2a, R2b, R3", f"{resistor_pct:.3f}"],
                     ["total", f"{total_pct:.3f}"]])
    if array_pct > ARRAY_TARGET:
        design.miss(f"array spread {array_pct:.3f} % above {ARRAY_TARGET:g} %")
    if pair_pct > MIRROR_TARGET:
        design.miss(f"mirror pair sigma {pair_pct:.3f} % above {MIRROR_TARGET:g} %")
    if total_pct > SPREAD_TARGET:
        design.miss(f"block spread {total_pct:.3f} % above {SPREAD_TARGET:g} %")

    # area before routing and the noise of the white sources
    sites = array.sites_across(side)
    array_area = sites ** 2 * SITE[0] * SITE[1]
    segments = len(order) + 5 * degeneration + rc_segments
    resistor_area = segments * (WIDTH + 1e-6) * (length + 2e-6)
    mos_devices = ([UNIT] * 5 + [CASCODE] * 4 + [PAIR] * 2 + [load] * 2
                   + [second_size(*load), Q3_CASCODE, PTAT_DIODE, PTAT_DIODE, SENSE_DIODE,
                      SENSE_MIRROR, PULL_UP, STARTER, TAIL_FILTER])
    mos_area = sum((w + 1e-6) * (l + 1.5e-6) for w, l in mos_devices)
    cap_area = (cap_side + 2e-6) ** 2 + (TAIL_FILTER_CAP_SIDE + 2e-6) ** 2
    area = (array_area + resistor_area + mos_area + cap_area) * 1e12
    q3_area = Q3_DEVICES * SITE[0] * SITE[1] * 1e12
    area += q3_area
    design.values["area"] = dict(array_um2=array_area * 1e12, resistors_um2=resistor_area * 1e12,
                                 mos_um2=mos_area * 1e12, capacitor_um2=cap_area * 1e12,
                                 q3_um2=q3_area, total_um2=area)
    kt = bandgap.BOLTZMANN * float(bandgap.kelvin(27.0))
    white = math.sqrt(4 * kt * sized.r3 * 9.9) * 1e6
    design.table("Area before routing and noise", ["part", "value"], [
        ["array (um2)", f"{array_area * 1e12:.0f}"], ["resistors (um2)", f"{resistor_area * 1e12:.0f}"],
        ["MOS (um2)", f"{mos_area * 1e12:.0f}"], ["Cc (um2)", f"{cap_area * 1e12:.0f}"],
        ["Q3 (um2)", f"{q3_area:.0f}"], ["total (um2)", f"{area:.0f}"],
        ["R3 thermal noise, 0.1 to 10 Hz (uVrms)", f"{white:.3f}"],
        ["flicker of mirror and pair", "not estimated; the noise bench measures it"]])
    if spec.area_mm2_max is not None and area > spec.area_mm2_max * 1e6:
        design.miss(f"area {area:.0f} um2 above the stretch row's "
                    f"{spec.area_mm2_max * 1e6:.0f} um2")

    # sizes for the schematic and the layout
    design.values["array"] = dict(side=side, m=m, ratio=ratio, q3_devices=Q3_DEVICES)
    design.values["devices"] = {
        "unit": UNIT, "cascode": CASCODE, "pair": PAIR, "load": load,
        "second": second_size(*load), "q3_cascode": Q3_CASCODE, "ptat_diode": PTAT_DIODE,
        "sense_diode": SENSE_DIODE, "sense_mirror": SENSE_MIRROR, "pull_up": PULL_UP,
        "starter": STARTER, "tail_filter": TAIL_FILTER}
    design.values["compensation"] = dict(cc_side_um=cap_side * 1e6, cc_f=cc,
                                         rc_segments=rc_segments, rc_ohm=rc,
                                         tail_filter_cap_side_um=TAIL_FILTER_CAP_SIDE * 1e6,
                                         tail_filter_cap_f=tail_filter_cap,
                                         bias_units_on_vbp=BIAS_UNITS)
    design.values["loop"] = {key: dict(gain_1k_db=value.gain_1k_db, unity_hz=value.unity_hz,
                                       phase_margin_deg=value.phase_margin,
                                       dominant_hz=value.dominant_hz,
                                       vbp_pole_hz=value.vbp_pole_hz, zero_hz=value.zero_hz)
                             for key, value in loop_values.items()}
    design.values["supply"] = dict(fast_max_hot_a=worst_supply, target_a=SUPPLY_TARGET)

    # starting values for the benches' .nodeset at typ, 27 C; nodes that follow the supply are
    # given as drops below vdd, so that one deck starts well at every supply
    state, points = probes["typ", 27.0]
    vbp_drop = state.i_branch * rs + points["unit"].vgs
    design.values["nodeset"] = dict(
        vbp_v=spec.vdd_nominal - vbp_drop, vbp_below_vdd_v=vbp_drop,
        vbc_below_vdd_v=vbp_drop + points["cascode"].vgs,
        vbpp_below_vdd_v=points["ptat_diode"].vgs,
        vo1_v=points[f"second{chosen}"].vgs, d1_v=points[f"load{chosen}"].vgs,
        tail_v=state.vbe1 + points["pair"].vgs, va_v=state.vbe1, vb_v=state.vbe1,
        vq2_v=state.vbe1 - state.dvbe, vref_v=state.vref)
    design.values["psrr"] = dict(branch_db=branch_psrr, loop_db=loop_psrr)
    return design


# ---------------------------------------------------------------- views

PORTS = (("vdd", "iopin.sym"), ("vss", "iopin.sym"), ("vref", "opin.sym"), ("vbp", "opin.sym"),
         ("vbpp", "opin.sym"))
MOS_PINS = {"sg13_hv_pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),
            "sg13_hv_nmos": ((20, -30), (-20, 0), (20, 30), (20, 0))}
PITCH = (160, 140)


def micron(value):
    return f"{value * 1e6:.4g}u"


def netlist_devices(design):
    """Every instance of the cell as (name, symbol, nets in pin order, parameters)."""
    values = design.values
    sizes = values["devices"]
    resistors = values["resistors"]
    segment = micron(resistors["segment_um"] * 1e-6)
    width = micron(resistors["width_um"] * 1e-6)
    material = resistors["material"]
    items = []

    def mos(name, kind, drain, gate, source, bulk, size):
        model = f"sg13_hv_{kind}"
        items.append((name, f"sg13g2_pr/{model}.sym", (drain, gate, source, bulk),
                      [("model", model), ("spiceprefix", "X"), ("w", micron(size[0])),
                       ("l", micron(size[1])), ("ng", "1"), ("m", "1")]))

    def chain(name, top, bottom, count):
        nets = [top] + [f"{name.lower()}_{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            items.append((f"{name}_{index}", f"sg13g2_pr/{material}.sym",
                          (nets[index], nets[index + 1]),
                          [("model", material), ("spiceprefix", "X"), ("w", width),
                           ("l", segment), ("b", "0"), ("m", "1"), ("body", "vss")]))

    # mirror units with their degeneration, and the cascodes
    degeneration = resistors["degeneration_segments"]
    for unit, drain, gate in (("D", "vbp", "vbp"), ("A", "ca", "vbp"), ("B", "cb", "vbp"),
                              ("C", "cc", "vbp"), ("T", "tail", "vbt")):
        chain(f"RS{unit}", "vdd", f"s{unit.lower()}", degeneration)
        mos(f"MP{unit}", "pmos", drain, gate, f"s{unit.lower()}", "vdd", sizes["unit"])

    # The tail's gate follows vbp through a low-pass, so that above the loop's dominant
    # frequencies a change of the branch current no longer reaches the pair through its tail.
    mos("MRF", "pmos", "vbt", "vss", "vbp", "vdd", sizes["tail_filter"])
    filter_side = micron(values["compensation"]["tail_filter_cap_side_um"] * 1e-6)
    items.append(("CF", "sg13g2_pr/cap_cmim.sym", ("vbt", "vdd"),
                  [("model", "cap_cmim"), ("spiceprefix", "X"), ("w", filter_side),
                   ("l", filter_side), ("m", "1")]))
    for unit, source, drain in (("D", "vbp", "vbc"), ("A", "ca", "va"), ("B", "cb", "vb"),
                                ("C", "cc", "vref")):
        # each cascode sits in its own well, tied to its source, to avoid body effect
        mos(f"MC{unit}", "pmos", drain, "vbc", source, source, sizes["cascode"])

    # core
    items.append(("XARR", "hbt_array/hbt_array.sym", ("va", "vq2", "vss"), []))
    chain("R1", "vb", "vq2", resistors["r1_segments"])
    chain("R2A", "va", "vss", resistors["r2a_segments"])
    chain("R2B", "vb", "vss", resistors["r2b_segments"])
    chain("R3", "vref", "vss", resistors["r3_segments"])
    # the row's two end dummies are drawn in the layout only, shorted to vss

    # amplifier and its compensation
    mos("MP1", "pmos", "d1", "va", "tail", "tail", sizes["pair"])
    mos("MP2", "pmos", "vo1", "vb", "tail", "tail", sizes["pair"])
    mos("MN3", "nmos", "d1", "d1", "vss", "vss", sizes["load"])
    mos("MN4", "nmos", "vo1", "d1", "vss", "vss", sizes["load"])
    mos("MN5", "nmos", "vbc", "vo1", "vss", "vss", sizes["second"])
    compensation = values["compensation"]
    if compensation["rc_segments"]:
        # Rc is no matched part, so it is one long body rather than a chain of units
        items.append(("RC", f"sg13g2_pr/{material}.sym", ("vo1", "vc"),
                      [("model", material), ("spiceprefix", "X"), ("w", width),
                       ("l", micron(compensation["rc_segments"] * resistors["segment_um"] * 1e-6)),
                       ("b", "0"), ("m", "1"), ("body", "vss")]))
        top = "vc"
    else:
        top = "vo1"
    side = micron(compensation["cc_side_um"] * 1e-6)
    items.append(("CC", "sg13g2_pr/cap_cmim.sym", (top, "vss"),
                  [("model", "cap_cmim"), ("spiceprefix", "X"), ("w", side), ("l", side),
                   ("m", "1")]))

    # PTAT copy through Q3 and its cascode
    count = values["array"]["q3_devices"]
    items.append((f"Q3[{count - 1}:0]", "sg13g2_pr/npn13G2.sym", ("c3", "va", "vss", "vss"),
                  [("model", "npn13G2"), ("spiceprefix", "X"), ("Nx", "1")]))
    mos("MNC", "nmos", "vbpp", "tail", "c3", "vss", sizes["q3_cascode"])
    mos("MPP", "pmos", "vbpp", "vbpp", "vdd", "vdd", sizes["ptat_diode"])

    # start-up
    mos("MPQ", "pmos", "nq", "vbpp", "vdd", "vdd", sizes["ptat_diode"])
    mos("MNQ", "nmos", "nq", "nq", "vss", "vss", sizes["sense_diode"])
    mos("MNS", "nmos", "ng", "nq", "vss", "vss", sizes["sense_mirror"])
    mos("MPW", "pmos", "ng", "vss", "vdd", "vdd", sizes["pull_up"])
    mos("MSU", "nmos", "vbc", "ng", "vss", "vss", sizes["starter"])
    return items


def schematic(design, command):
    placed = []
    per_row = 16
    for index, (name, symbol, nets, params) in enumerate(netlist_devices(design)):
        x = (index % per_row) * PITCH[0]
        y = (index // per_row) * PITCH[1]
        model = dict(params).get("model", "")
        if model in MOS_PINS:
            offsets = MOS_PINS[model]
        elif symbol.endswith("npn13G2.sym"):
            offsets = ((20, -30), (-20, 0), (20, 30), (20, 0))
        elif symbol.endswith("hbt_array.sym"):
            offsets = ((-80, -20), (-80, 20), (0, 60))
        else:
            offsets = ((0, -30), (0, 30))
        pins = [(dx, dy, net) for (dx, dy), net in zip(offsets, nets)]
        placed.append(dict(index=index, name=name, symbol=symbol, x=x, y=y, pins=pins,
                           params=params))
    values = design.values
    resistors = values["resistors"]
    return render("ref.sch.j2", command=command, name=design.name, ports=PORTS,
                  devices=placed, ratio=values["array"]["ratio"], m=values["array"]["m"],
                  vref=f"{values['core']['vref_v']:.3f}",
                  r1=resistors["r1_segments"], r2=resistors["r2a_segments"],
                  r3=resistors["r3_segments"],
                  segment=f"w {resistors['width_um']:g} um, l {resistors['segment_um']:.2f} um")


def layout_params(design):
    values = design.values
    resistors = values["resistors"]
    params = [("cell", design.name), ("array_side", values["array"]["side"]),
              ("q3_devices", values["array"]["q3_devices"]),
              ("resistor", resistors["material"]), ("segment_w", f"{resistors['width_um']:g}"),
              ("segment_l", f"{resistors['segment_um']:.4g}"),
              ("degeneration_segments", resistors["degeneration_segments"]),
              ("rc_segments", values["compensation"]["rc_segments"]),
              ("cc_side", f"{values['compensation']['cc_side_um']:.4g}"),
              ("resistor_row", "{" + " ".join(resistors["row"]) + "}")]
    for key, (w, l) in values["devices"].items():
        params.append((f"{key}_w", f"{w * 1e6:.4g}"))
        params.append((f"{key}_l", f"{l * 1e6:.4g}"))
    return params


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else ("inf" if value > 0 else "nan")
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to TOML")


def design_text(design, command):
    lines = [f"# written by {command}; run it again rather than editing this file",
             f"# sizes and hand analysis of {design.name}; ohms, amperes, volts, metres "
             "unless a key names its unit", ""]

    def table(name, values):
        lines.append(f"[{name}]")
        nested = []
        for key, value in values.items():
            if isinstance(value, dict):
                nested.append((key, value))
            else:
                lines.append(f"{key} = {toml_value(value)}")
        lines.append("")
        for key, value in nested:
            table(f"{name}.{key}", value)

    for name, values in design.values.items():
        table(name, values)
    lines.append("[misses]")
    lines.append(f"list = {toml_value(design.misses)}")
    lines.append("")
    return "\n".join(lines)


def write(design, root, command):
    root = Path(root)
    cell = design.name
    texts = {
        root / "design" / f"{cell}.toml": design_text(design, command),
        root / "xschem" / cell / f"{cell}.sch": schematic(design, command),
        root / "xschem" / cell / f"{cell}.sym": render("ref.sym.j2", command=command, name=cell,
                                                       vref=f"{design.values['core']['vref_v']:.3f}"),
        root / "layout" / cell / "params.tcl": render("ref_params.tcl.j2", command=command,
                                                      name=cell, params=layout_params(design)),
    }
    written = [write_text(path, text) for path, text in texts.items()]
    written += benches.write(design, root, command)

    # the array at the side chosen here, with the existing generator
    command_array = f"obeyspec array --side {design.values['array']['side']}"
    written += array.generate(design.values["array"]["side"], root=root, command=command_array)
    return written


def report(design):
    """The analysis as text tables, then the misses."""
    lines = []
    for title, header, rows in design.tables:
        widths = [max(len(str(cell)) for cell in column)
                  for column in zip(header, *rows)]
        lines.append("")
        lines.append(title)
        lines.append("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)))
        for row in rows:
            lines.append("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines)
