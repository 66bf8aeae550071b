# Characterisation of an npn13G2 device

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from obeyspec import bandgap, core, kit, leakage, ngspice
from obeyspec.render import render, write_text

RATIO = 8
CORNERS = ("typ", "fast", "slow")
DEFAULT_CORNERS = ",".join(CORNERS)
MINIMUM_TEMPS = 4
RUNS = Path("build") / "characterise"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DECIMAL = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


class CharacteriseError(ValueError):
    pass


@dataclass(frozen=True)
class Points:
    corner: str
    celsius: tuple
    vbe: tuple
    dvbe: tuple


@dataclass(frozen=True)
class Fit:
    corner: str
    vg0: float
    eta: float
    vbe0: float
    n0: float
    n1: float
    vbe_residual: float
    dvbe_residual: float


# ---------------------------------------------------------------- inputs

def parse_temps(text):
    """start:stop:step in C, both ends included, as a list of floats."""
    fields = text.split(":") if isinstance(text, str) else []
    if len(fields) != 3 or not all(re.fullmatch(DECIMAL, field.strip()) for field in fields):
        raise CharacteriseError(f"--temps {text!r}: give start:stop:step in C, "
                                "such as -40:125:15")
    start, stop, step = (float(field) for field in fields)
    if step <= 0:
        raise CharacteriseError(f"--temps {text!r}: the step must be above 0")
    if stop < start:
        raise CharacteriseError(f"--temps {text!r}: the stop lies below the start")
    if start <= -bandgap.ZERO_CELSIUS:
        raise CharacteriseError(f"--temps {text!r}: the start lies at or below 0 K")

    # both ends are included, so the span must hold a whole number of steps
    steps = (stop - start) / step
    if abs(steps - round(steps)) > 1e-9 * max(1.0, steps):
        raise CharacteriseError(f"--temps {text!r}: the span from start to stop is "
                                "not a whole number of steps")
    temps = [start + index * step for index in range(round(steps) + 1)]
    if len(temps) < MINIMUM_TEMPS:
        raise CharacteriseError(f"--temps {text!r}: gives {len(temps)} temperatures, "
                                f"and the fits need {MINIMUM_TEMPS} or more")
    return temps


def parse_current(text):
    """A current such as 1u, 100n or 1e-6, with an optional A, in amperes."""
    match = re.fullmatch(rf"({DECIMAL})([fpnum]?)A?", text.strip()) \
        if isinstance(text, str) else None
    if not match:
        raise CharacteriseError(f"--ic {text!r}: give a current such as 1u or 1e-6")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not value > 0:
        raise CharacteriseError(f"--ic {text!r}: the current must be above 0")
    return value


def parse_corners(text):
    corners = [name.strip() for name in text.split(",")] if isinstance(text, str) else []
    if not corners or not all(corners):
        raise CharacteriseError(f"--corners {text!r}: give names such as typ,fast,slow")
    for name in corners:
        if name not in kit.HBT_SECTIONS:
            raise CharacteriseError(f"--corners: unknown corner {name!r}; the corners "
                                    f"are {', '.join(kit.HBT_SECTIONS)}")
    if len(set(corners)) != len(corners):
        raise CharacteriseError(f"--corners {text!r}: a corner is named twice")
    return corners


def parse_devices(text):
    if not isinstance(text, str) or not re.fullmatch(r"-?[0-9]+", text.strip()):
        raise CharacteriseError(f"--devices {text!r}: give a whole number of devices")
    devices = int(text)
    if devices < 1:
        raise CharacteriseError(f"--devices {text!r}: a unit needs 1 device or more")
    return devices


def temperature_text(celsius):
    return f"{celsius:g}" if float(celsius).is_integer() else repr(float(celsius))


# ---------------------------------------------------------------- simulation

def deck(library, section, device, corner, ic, devices, temps, command):
    return render("characterise.cir.j2", library=library, section=section,
                  device=device, corner=corner, ic=repr(float(ic)), devices=devices,
                  ratio=RATIO, temps=[temperature_text(t) for t in temps],
                  command=command)


def simulate(kit_root, device, corner, ic, devices, temps, folder, command):
    """One ngspice run of a corner: Vbe of Q1 and dVbe of the pair at every temperature."""
    text = deck(kit.hbt_library(kit_root), kit.hbt_section(kit_root, corner), device,
                corner, ic, devices, temps, command)
    name = f"{device}_{corner}.cir"
    names = [f"{quantity}_{index}" for index in range(len(temps))
             for quantity in ("temp", "vbe", "dvbe")]
    values = ngspice.run(text, folder, name=name, expect=names)

    # the deck echoes each temperature, so a dropped or reordered point shows
    for index, celsius in enumerate(temps):
        if abs(values[f"temp_{index}"] - celsius) > 1e-9:
            raise CharacteriseError(f"{Path(folder) / name}: point {index} ran at "
                                    f"{values[f'temp_{index}']} C, not {celsius} C")
    return Points(corner=corner,
                  celsius=tuple(float(t) for t in temps),
                  vbe=tuple(values[f"vbe_{index}"] for index in range(len(temps))),
                  dvbe=tuple(values[f"dvbe_{index}"] for index in range(len(temps))))


# ---------------------------------------------------------------- fits

def largest_residual(residuals):
    """The largest magnitude among the residuals."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise CharacteriseError(f"no finite residuals to judge: {residuals.tolist()}")
    return float(np.max(np.abs(residuals)))


def check_points(celsius, values, label):
    celsius = np.asarray(celsius, dtype=float)
    values = np.asarray(values, dtype=float)
    if celsius.ndim != 1 or celsius.shape != values.shape:
        raise CharacteriseError(f"{label}: {celsius.size} temperatures against "
                                f"{values.size} values")
    if celsius.size < MINIMUM_TEMPS:
        raise CharacteriseError(f"{label}: {celsius.size} points, and the fit needs "
                                f"{MINIMUM_TEMPS} or more")
    if not (np.all(np.isfinite(celsius)) and np.all(np.isfinite(values))):
        raise CharacteriseError(f"{label}: a point is not a finite number")
    if np.unique(celsius).size != celsius.size:
        raise CharacteriseError(f"{label}: a temperature appears twice")
    return bandgap.kelvin(celsius), values


def solve(residual, start, label):
    # the laws are linear in their parameters, so tight tolerances cost little
    result = least_squares(residual, start, x_scale="jac",
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise CharacteriseError(f"{label}: the fit did not converge ({result.message})")
    return result.x, largest_residual(result.fun)


def fit_vbe(celsius, vbe, label="Vbe"):
    """VG0, eta and Vbe at T0 of Vbe(T), and the largest residual in V."""
    kelvins, vbe = check_points(celsius, vbe, label)

    def residual(parameters):
        return bandgap.vbe_law(kelvins, *parameters) - vbe

    (vg0, eta, vbe0), worst = solve(residual, [1.2, 3.0, float(np.mean(vbe))], label)
    return dict(vg0=float(vg0), eta=float(eta), vbe0=float(vbe0), residual=worst)


def fit_dvbe(celsius, dvbe, ratio=RATIO, label="dVbe"):
    """n0 and n1 of dVbe(T) = (n0 + n1 (T - T0)) VT ln n, and the largest residual in V."""
    kelvins, dvbe = check_points(celsius, dvbe, label)

    def residual(parameters):
        return bandgap.dvbe_law(kelvins, *parameters, ratio=ratio) - dvbe

    (n0, n1), worst = solve(residual, [1.0, 0.0], label)
    return dict(n0=float(n0), n1=float(n1), residual=worst)


def fit_corner(points):
    vbe = fit_vbe(points.celsius, points.vbe, f"Vbe at {points.corner}")
    dvbe = fit_dvbe(points.celsius, points.dvbe, label=f"dVbe at {points.corner}")
    return Fit(corner=points.corner, vg0=vbe["vg0"], eta=vbe["eta"], vbe0=vbe["vbe0"],
               n0=dvbe["n0"], n1=dvbe["n1"], vbe_residual=vbe["residual"],
               dvbe_residual=dvbe["residual"])


def fit_corners(runs):
    """A Fit per corner, keyed by corner, from Points in any order."""
    fits = {}
    for points in runs:
        if points.corner in fits:
            raise CharacteriseError(f"the corner {points.corner} is given twice")
        fits[points.corner] = fit_corner(points)
    return fits


def without_leakage(points, law, fit, ic, devices, ratio=RATIO):
    """The points as the junctions alone would give them. Each device leaks from its
    collector into the substrate, so its junction carries the forced current less the
    leakage, and Vbe lies lower by n VT ln(i / (i - leak)), more so on Q2's side, whose
    devices carry a ratio-th of the current. n is the fitted ideality of dVbe."""
    kelvins = bandgap.kelvin(np.asarray(points.celsius, dtype=float))
    leak = np.array([law.current(celsius) for celsius in points.celsius])
    q1, q2 = ic / devices, ic / (devices * ratio)
    if np.any(leak >= q2):
        raise CharacteriseError(f"at {points.corner} the leakage reaches the current of a Q2 "
                                f"device ({q2:g} A); raise --ic")
    step = bandgap.ideality(kelvins, fit.n0, fit.n1) * bandgap.thermal_voltage(kelvins)
    lift_1 = step * np.log(q1 / (q1 - leak))
    lift_2 = step * np.log(q2 / (q2 - leak))
    return replace(points, vbe=tuple(np.asarray(points.vbe) + lift_1),
                   dvbe=tuple(np.asarray(points.dvbe) + lift_1 - lift_2))


def fit_junctions(runs, laws, ic, devices):
    """A Fit per corner of the junctions alone: a first fit gives the ideality with which
    the leakage is given back, and a second fits the points so corrected."""
    first = fit_corners(runs)
    return fit_corners([without_leakage(points, laws[points.corner], first[points.corner], ic,
                                        devices) for points in runs])


# ---------------------------------------------------------------- report

HEADER = (f"{'corner':<7}{'VG0 V':>10}{'eta':>8}{'Vbe27 V':>10}{'dVbe slope':>12}"
          f"{'n0':>9}{'n1':>11}{'res Vbe':>9}{'res dVbe':>10}")
UNITS = (f"{'':<7}{'':>10}{'':>8}{'':>10}{'uV/K':>12}{'':>9}{'ppm/K':>11}"
         f"{'mV':>9}{'mV':>10}")


def table_row(fit, ratio=RATIO):
    slope = float(bandgap.dvbe_slope(bandgap.T0, fit.n0, fit.n1, ratio)) * 1e6
    return (f"{fit.corner:<7}{fit.vg0:>10.4f}{fit.eta:>8.3f}{fit.vbe0:>10.4f}"
            f"{slope:>12.2f}{fit.n0:>9.5f}{fit.n1 * 1e6:>11.2f}"
            f"{fit.vbe_residual * 1e3:>9.4f}{fit.dvbe_residual * 1e3:>10.4f}")


def number_list(values):
    return "[" + ", ".join(repr(float(value)) for value in values) + "]"


def case_text(command, device, ic, devices, temps, runs, fits, fingerprint, laws,
              balancing_laws):
    corners = []
    for points in runs:
        fit = fits[points.corner]
        corners.append(dict(
            leakage={name: f"{value:.6g}" for name, value in laws[points.corner].values().items()},
            balancing_leakage={name: f"{value:.6g}" for name, value
                               in balancing_laws[points.corner].values().items()},
            name=points.corner,
            section=kit.HBT_SECTIONS[points.corner],
            vg0=f"{fit.vg0:.7f}",
            eta=f"{fit.eta:.5f}",
            vbe0=f"{fit.vbe0:.7f}",
            vbe_slope=f"{float(bandgap.vbe_slope(bandgap.T0, fit.vg0, fit.eta, fit.vbe0)) * 1e3:.5f}",
            n0=f"{fit.n0:.7f}",
            n1=f"{fit.n1:.5e}",
            dvbe_slope=f"{float(bandgap.dvbe_slope(bandgap.T0, fit.n0, fit.n1, RATIO)) * 1e6:.4f}",
            vbe_residual=f"{fit.vbe_residual * 1e3:.4f}",
            dvbe_residual=f"{fit.dvbe_residual * 1e3:.4f}",
            vbe=number_list(points.vbe),
            dvbe=number_list(points.dvbe)))
    return render("characterise.toml.j2", command=command, device=device,
                  kit=kit.NAME, fingerprint=fingerprint, ic=repr(float(ic)),
                  devices=devices, per_device=repr(float(ic) / devices), ratio=RATIO,
                  t0=bandgap.T0, temps="[" + ", ".join(temperature_text(t) for t in temps) + "]",
                  corner_names="[" + ", ".join(f'"{c}"' for c in (p.corner for p in runs)) + "]",
                  corners=corners, balancing_nx=core.BALANCING_NX)


# ---------------------------------------------------------------- command

def command_line(device, ic_text, temps_text, corners_text, devices_text):
    """The command that the output names, without --out, which does not change it."""
    command = f"obeyspec characterise {device} --ic {ic_text} --temps {temps_text}"
    if corners_text != DEFAULT_CORNERS:
        command += f" --corners {corners_text}"
    if devices_text != "1":
        command += f" --devices {devices_text}"
    return command


def characterise(device, ic_text, temps_text, corners_text=DEFAULT_CORNERS,
                 devices_text="1", out=None, kit_name=kit.NAME,
                 runs_folder=RUNS, say=print):
    """Run, fit and write; return the path written. Nothing is written on an error."""

    # check every input before the first run
    temps = parse_temps(temps_text)
    ic = parse_current(ic_text)
    corners = parse_corners(corners_text)
    devices = parse_devices(devices_text)
    kit_root = kit.root(kit_name)
    kit.check_hbt_device(kit_root, device)
    for corner in corners:
        kit.hbt_section(kit_root, corner)
    ngspice.executable()
    out = Path(out or Path("tests") / "cases" / f"{device}.toml")
    command = command_line(device, ic_text, temps_text, corners_text, devices_text)

    # run each corner
    plural = "s" if devices > 1 else ""
    say(f"{device}: {len(temps)} temperatures from {temperature_text(temps[0])} to "
        f"{temperature_text(temps[-1])} C, {ic:g} A into a unit of {devices} "
        f"device{plural}, corners {', '.join(corners)}")
    runs = []
    for corner in corners:
        folder = Path(runs_folder) / f"{device}_{corner}"
        runs.append(simulate(kit_root, device, corner, ic, devices, temps, folder, command))
        say(f"ran {corner} in {folder}")

    # fit the junctions alone, with the leakage law of the kit's card, and print the table
    laws = {corner: leakage.from_kit(kit_root, corner, device) for corner in corners}
    fits = fit_junctions(runs, laws, ic, devices)
    balancing_laws = {corner: leakage.from_kit(kit_root, corner, device, core.BALANCING_NX)
                      for corner in corners}
    say(HEADER)
    say(UNITS)
    for corner in corners:
        say(table_row(fits[corner]))

    # write the whole file in one step
    text = case_text(command, device, ic, devices, temps, runs, fits,
                     kit.hbt_fingerprint(kit_root), laws, balancing_laws)
    write_text(out, text)
    say(f"wrote {out}")
    return out
