# Core equations

import math

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15  # K
T0 = 300.15  # K, the reference temperature of the fits (27 C)


def kelvin(celsius):
    return np.asarray(celsius, dtype=float) + ZERO_CELSIUS


def thermal_voltage(kelvins):
    return BOLTZMANN * np.asarray(kelvins, dtype=float) / CHARGE


def dvbe_ideal(celsius, ratio=8):
    """VT ln n of a pair at equal currents, in volts."""
    return thermal_voltage(kelvin(celsius)) * math.log(ratio)


def vbe_law(kelvins, vg0, eta, vbe0, t0=T0):
    """Vbe(T) = VG0 - (VG0 - Vbe0) T/T0 - eta VT ln(T/T0), at constant current."""
    kelvins = np.asarray(kelvins, dtype=float)
    return (vg0 - (vg0 - vbe0) * kelvins / t0
            - eta * thermal_voltage(kelvins) * np.log(kelvins / t0))


def vbe_slope(kelvins, vg0, eta, vbe0, t0=T0):
    """dVbe/dT of vbe_law, in V/K."""
    kelvins = np.asarray(kelvins, dtype=float)
    return (-(vg0 - vbe0) / t0
            - eta * BOLTZMANN / CHARGE * (np.log(kelvins / t0) + 1.0))


def ideality(kelvins, n0, n1, t0=T0):
    """n(T) = n0 + n1 (T - T0)."""
    return n0 + n1 * (np.asarray(kelvins, dtype=float) - t0)


def dvbe_law(kelvins, n0, n1, ratio=8, t0=T0):
    """dVbe(T) = n(T) VT ln n."""
    return ideality(kelvins, n0, n1, t0) * thermal_voltage(kelvins) * math.log(ratio)


def dvbe_slope(kelvins, n0, n1, ratio=8, t0=T0):
    """d(dVbe)/dT of dvbe_law, in V/K."""
    kelvins = np.asarray(kelvins, dtype=float)
    return ((ideality(kelvins, n0, n1, t0) + n1 * kelvins)
            * BOLTZMANN / CHARGE * math.log(ratio))
