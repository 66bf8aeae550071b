# Banba core equations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from obeyspec import bandgap, kit, leakage

CORNERS = ("typ", "slow", "fast")
# The balancing devices' emitter count: the most that the kit's card holds (Nx of 1 to 10).
# The card scales the substrate junction's saturation currents by Nx^0.7 and Nx, so one
# device of 10 emitters leaks 5.2 times a unit's at 125 C in 3.9 times its site (22.45 x
# 6.21 um against 5.8 x 6.21 um), and the balancing takes a fifth of the devices. Each
# device brings its own inner nodes to the matrix: one start-up run of the sensor took
# 23.6 s with 125 unit devices on va, 13.9 s with 24 of 10 emitters and 11.0 s with none.
BALANCING_NX = 10


class CoreError(ValueError):
    pass


@dataclass(frozen=True)
class Material:
    """A kit resistor: sheet resistance per corner, body and contact TCs, and the
    width bias and contact term of the kit's netlist formula."""
    name: str
    sheet: dict
    tc1: float
    tc2: float
    contact: float
    contact_tc1: float
    width_bias: float
    matching: float

    def segment(self, length, width, corner="typ", celsius=27.0):
        """Resistance of one straight segment in ohms."""
        delta = np.asarray(celsius, dtype=float) - 27.0
        body = self.sheet[corner] * length / (width + self.width_bias)
        ends = self.contact / width
        return (body * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
                + ends * (1 + self.contact_tc1 * delta))


# sheet, TCs and contact terms of the kit's resistors_mod.lib and cornerRES.lib
MATERIALS = {
    "rppd": Material("rppd", {"typ": 260.0, "fast": 234.0, "slow": 286.0}, 170e-6, 0.4e-6,
                     70e-6, -950e-6, 6e-9, 1.5e-2 * 1e-6),
    "rhigh": Material("rhigh", {"typ": 1360.0, "fast": 1020.0, "slow": 1700.0}, -2300e-6,
                      2.1e-6, 160e-6, -2300e-6, -0.04e-6, 5e-2 * 1e-6),
}


@dataclass(frozen=True)
class Device:
    """The fitted npn13G2 unit of tests/cases, one corner."""
    corner: str
    vg0: float
    eta: float
    vbe0: float
    n0: float
    n1: float
    current: float
    law: leakage.Leakage = None
    balancing_law: leakage.Leakage = None

    def ideality(self, kelvins):
        return bandgap.ideality(kelvins, self.n0, self.n1)

    def vbe(self, kelvins, current):
        """Vbe at a device current, moved from the fit's current along the dVbe ideality."""
        base = bandgap.vbe_law(kelvins, self.vg0, self.eta, self.vbe0)
        return base + (self.ideality(kelvins) * bandgap.thermal_voltage(kelvins)
                       * np.log(current / self.current))

    def vbe_at(self, kelvins):
        """vbe at one temperature as a function of a scalar current, in plain floats and in
        the same order of operations, for the core's root search, which calls it about a
        million times in a sizing (numpy's scalar overhead took half of a size ref)."""
        base = float(bandgap.vbe_law(kelvins, self.vg0, self.eta, self.vbe0))
        slope = float(self.ideality(kelvins) * bandgap.thermal_voltage(kelvins))
        fitted = self.current

        def vbe(current):
            return base + slope * math.log(current / fitted)
        return vbe

    def leak(self, celsius):
        """The collector-substrate leakage of one device, or none without a law."""
        return self.law.current(celsius) if self.law else 0.0

    def balancing_leak(self, celsius):
        """The collector-substrate leakage of one balancing device of BALANCING_NX emitters,
        or none without a law."""
        return self.balancing_law.current(celsius) if self.balancing_law else 0.0


def load_devices(path, kit_name=kit.NAME, device="npn13G2", ratio=8):
    """Read a file of obeyspec characterise and check that it fits this kit and device."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CoreError(f"{path}: no such device file; run obeyspec characterise first") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CoreError(f"{path}: not a readable device file ({error})") from None
    try:
        inputs = data["inputs"]
        ratio_read = inputs["ratio"]
        if isinstance(ratio_read, bool) or not isinstance(ratio_read, int):
            raise CoreError(f"{path}: ratio must be a whole number, got {ratio_read!r}")
        current = float(inputs["device_current_a"])
        if not (math.isfinite(current) and current > 0):
            raise CoreError(f"{path}: device_current_a must be a positive current, "
                            f"got {inputs['device_current_a']!r}")
        if inputs["kit"] != kit_name:
            raise CoreError(f"{path}: characterised on kit {inputs['kit']!r}, not {kit_name}")
        if inputs["device"] != device:
            raise CoreError(f"{path}: characterises {inputs['device']!r}, not {device}")
        if inputs["ratio"] != ratio:
            raise CoreError(f"{path}: fitted for a 1:{inputs['ratio']} pair, not 1:{ratio}")
        devices = {}
        for corner in CORNERS:
            fit = data["corner"][corner]
            laws = []
            for table in ("leakage", "balancing_leakage"):
                law = fit[table]
                try:
                    laws.append(leakage.Leakage(**{name: float(law[name])
                                                   for name in leakage.TERMS}))
                except KeyError as error:
                    raise CoreError(f"{path}: the {table.replace('_', ' ')} of {corner} lacks "
                                    f"{error.args[0]!r}") from None
            nx = fit["balancing_leakage"]["nx"]
            if nx != BALANCING_NX:
                raise CoreError(f"{path}: the balancing leakage of {corner} is for Nx = {nx!r}, "
                                f"not {BALANCING_NX}")
            devices[corner] = Device(corner, float(fit["vg0_v"]), float(fit["eta"]),
                                     float(fit["vbe0_v"]), float(fit["n0"]),
                                     float(fit["n1_per_k"]), float(inputs["device_current_a"]),
                                     *laws)
    except CoreError:
        raise
    except KeyError as error:
        raise CoreError(f"{path}: the device file lacks {error.args[0]!r}") from None
    except (TypeError, ValueError) as error:
        raise CoreError(f"{path}: a value of the device file has the wrong type ({error})") from None
    return devices, inputs


@dataclass(frozen=True)
class Core:
    """Sizes of the core: resistances in ohms at typ and 27 C, the array, and the devices
    of BALANCING_NX emitters on va whose collector-substrate leakage alone balances Q2's."""
    r1: float
    r2: float
    r3: float
    m: int
    ratio: int
    material: Material
    width: float = 1e-6
    balancing: int = 0

    def scaled(self, corner, celsius, name):
        # every resistor shares the unit segment, so one factor moves them all
        nominal = self.material.segment(1e-5, self.width)
        factor = self.material.segment(1e-5, self.width, corner, celsius) / nominal
        return getattr(self, name) * factor


@dataclass(frozen=True)
class State:
    celsius: float
    i_p: float
    i_branch: float
    vbe1: float
    dvbe: float
    vref: float
    device_current: float


def solve(core, device, corner, celsius, offset=0.0, ab_error=0.0, c_error=0.0,
          r1_error=0.0, r2a_error=0.0, r2b_error=0.0, r3_error=0.0):
    """Operating point of the core with the loop closed: va - vb = offset,
    IB = IA (1 + ab_error), vref = R3 IA (1 + c_error). The errors are relative. Every
    device leaks from its collector into the substrate, so Q1's junctions carry their
    branch's share less the leakage of Q1 and of the balancing devices on va, and Q2's
    less its own."""
    kelvins = float(bandgap.kelvin(celsius))
    r1 = float(core.scaled(corner, celsius, "r1") * (1 + r1_error))
    r2a = float(core.scaled(corner, celsius, "r2") * (1 + r2a_error))
    r2b = float(core.scaled(corner, celsius, "r2") * (1 + r2b_error))
    r3 = float(core.scaled(corner, celsius, "r3") * (1 + r3_error))
    q1 = core.m
    q2 = core.m * core.ratio
    leak = device.leak(celsius)
    leak_a = q1 * leak + core.balancing * device.balancing_leak(celsius)
    leak_b = q2 * leak

    vbe = device.vbe_at(kelvins)

    def vb_of(i_2):
        return vbe((i_2 - leak_b) / q2) + i_2 * r1

    def residual(log_i1):
        i_1 = math.exp(log_i1)
        va = vbe(i_1 / q1)
        i_a = i_1 + leak_a + va / r2a
        vb = va - offset
        i_2 = i_a * (1 + ab_error) - vb / r2b
        if i_2 <= leak_b:
            return -1.0
        return float(vb_of(i_2)) - vb

    try:
        log_i1 = brentq(residual, math.log(1e-10), math.log(1e-4), xtol=1e-14)
    except ValueError:
        raise CoreError(f"the core has no operating point at {corner}, {celsius} C") from None
    i_1 = math.exp(log_i1)
    vbe1 = vbe(i_1 / q1)
    i_a = i_1 + leak_a + vbe1 / r2a
    i_2 = i_a * (1 + ab_error) - (vbe1 - offset) / r2b
    vbe2 = vbe((i_2 - leak_b) / q2)
    return State(celsius, i_1, i_a, vbe1, vbe1 - vbe2, r3 * i_a * (1 + c_error), i_1 / core.m)


def sweep(core, device, corner, temps):
    return [solve(core, device, corner, celsius) for celsius in temps]


def box_tc(states, vref_nominal):
    """(max - min) / (vref at the nominal temperature x span) in ppm/C."""
    values = [state.vref for state in states]
    temps = [state.celsius for state in states]
    if len(values) < 2 or vref_nominal <= 0:
        raise CoreError("a box TC needs two temperatures or more and a positive vref")
    span = max(temps) - min(temps)
    return (max(values) - min(values)) / (vref_nominal * span) * 1e6


def corner_tcs(core, devices, temps, nominal):
    """The box TC at each corner of devices (a dict by corner), against vref at the nominal
    temperature of the same corner."""
    return {corner: box_tc(sweep(core, device, corner, temps),
                           solve(core, device, corner, nominal).vref)
            for corner, device in devices.items()}


def zero_tc_ratio(core, devices, temps, nominal):
    """R2/R1 with the least box TC at the worst of the corners of devices (a dict by corner).
    R3 only scales vref, so it does not enter."""
    def tc_of(ratio):
        return max(corner_tcs(replace(core, r2=core.r1 * ratio), devices, temps,
                              nominal).values())
    result = minimize_scalar(tc_of, bounds=(3.0, 20.0), method="bounded",
                             options={"xatol": 1e-4})
    return float(result.x)


def sensitivity(core, device, corner, celsius, name, step=1e-4):
    """d ln(vref) / d(error) by a central difference."""
    up = solve(core, device, corner, celsius, **{name: step}).vref
    down = solve(core, device, corner, celsius, **{name: -step}).vref
    middle = solve(core, device, corner, celsius).vref
    return (up - down) / (2 * step * middle)
