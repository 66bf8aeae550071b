# Spread of vref

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obeyspec import ngspice
from obeyspec.bandgap import kelvin, thermal_voltage

AREA_SIGMA = 0.1  # the kit's agauss(1, 0.1, 1) on the area of every npn13G2
RATIO = 8
SECTION = "hbt_typ_mismatch"
RUNS = Path("build") / "spread"

# ngspice echoes a vector with six significant digits, so a larger seed would
# reach setseed rounded (1000001 becomes 1E+06)
LARGEST_SEED = 999999


class SpreadError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    celsius: float
    current: float
    seed: int
    va: tuple
    vq2: tuple
    vref: tuple
    mean: float
    sigma: float
    relative_sigma: float


# ---------------------------------------------------------------- prediction

def finite(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpreadError(f"{label} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SpreadError(f"{label} {value!r} is not a finite number")
    return number


def check_celsius(temp_c):
    celsius = finite(temp_c, "the temperature")
    if float(kelvin(celsius)) <= 0:
        raise SpreadError(f"the temperature {celsius} C lies at or below 0 K")
    return celsius


def check_count(value, label, smallest):
    if isinstance(value, bool) or not finite(value, label).is_integer():
        raise SpreadError(f"{label} {value!r} is not a whole number")
    if int(value) < smallest:
        raise SpreadError(f"{label} {value!r} must be {smallest} or more")
    return int(value)


def array_sigma(temp_c, r3_over_r1, r3_over_r2, m, area_sigma=AREA_SIGMA):
    """sigma(vref) in volts from the area mismatch of the M and 8M devices of the array.

    sigma = VT sqrt(((R3/R1 + R3/R2) s)^2 / M + ((R3/R1) s)^2 / (8 M)), with s the
    relative sigma of one device's area.
    """
    celsius = check_celsius(temp_c)
    ptat = finite(r3_over_r1, "R3/R1")
    ctat = finite(r3_over_r2, "R3/R2")
    area = finite(area_sigma, "the area sigma")
    if ptat < 0 or ctat < 0:
        raise SpreadError(f"the ratios R3/R1 = {ptat} and R3/R2 = {ctat} must not be negative")
    if area < 0:
        raise SpreadError(f"the area sigma {area} must not be negative")
    devices = check_count(m, "M", 1)

    # add the Q1 and Q2 terms
    vt = float(thermal_voltage(kelvin(celsius)))
    q1 = ((ptat + ctat) * area) ** 2 / devices
    q2 = (ptat * area) ** 2 / (RATIO * devices)
    return vt * math.sqrt(q1 + q2)


# ---------------------------------------------------------------- simulation

def sample_seeds(samples, seed):
    """The ngspice seeds of one run, disjoint between runs of the same size."""
    samples = check_count(samples, "the number of samples", 2)
    seed = check_count(seed, "the seed", 1)
    first = (seed - 1) * samples + 1
    last = first + samples - 1
    if last > LARGEST_SEED:
        raise SpreadError(f"seed {seed} with {samples} samples needs ngspice seeds up to "
                          f"{last}, above {LARGEST_SEED}")
    return first, last


def monte_carlo_deck(netlist, library, current_a, samples, seed, temp_c):
    """An ngspice deck that redraws the array's mismatch per sample and prints va and vq2."""
    first, _ = sample_seeds(samples, seed)
    current = finite(current_a, "the current")
    if current <= 0:
        raise SpreadError(f"the current {current} A must be above 0")
    celsius = check_celsius(temp_c)
    samples = int(samples)
    netlist = Path(netlist).resolve()
    library = Path(library).resolve()

    return f"""\
* hbt_array mismatch, {samples} samples at {celsius:g} C from seed {int(seed)}
.lib {library} {SECTION}
.include {netlist}

* Q1's unit and Q2's eight units take the same current
Xdut va vq2 0 hbt_array
Iq1 0 va DC {current!r}
Iq2 0 vq2 DC {current!r}

* read back the temperature of each sample
Btemp celsius 0 V=temper

* The first Newton pass from zero fails on this array every time, so skip it and
* go straight to gmin stepping in large steps. The default reltol of 1e-3 allows
* 0.4 mV of error at va, about the size of the spread being measured.
.options klu noopiter gminfactor=1000 reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set numdgt=12
let sample = 0
while sample < {samples}
  * redraw every agauss of the netlist from this sample's own seed
  let sample_seed = sample + {first}
  setseed $&sample_seed
  mc_source
  option temp={celsius!r}
  op
  let va_$&sample = v(va)
  let vq2_$&sample = v(vq2)
  let temp_$&sample = v(celsius)
  print va_$&sample
  print vq2_$&sample
  print temp_$&sample
  * free the sample, or every circuit and plot stays in memory
  destroy all
  remcirc
  let sample = sample + 1
end
.endc

.end
"""


def vref_of(va, vq2, r1, r2, r3):
    """vref = R3 (dVbe/R1 + Vbe1/R2) with dVbe = va - vq2 and Vbe1 = va."""
    va = np.asarray(va, dtype=float)
    vq2 = np.asarray(vq2, dtype=float)
    return r3 * ((va - vq2) / r1 + va / r2)


def array_monte_carlo(netlist, library, current_a, r1, r2, r3, samples=200, seed=1,
                      temp_c=125, folder=RUNS):
    """Run the mismatch deck and return the spread of vref that the array alone causes."""

    # check every input before the run
    resistors = [finite(value, name) for value, name in ((r1, "R1"), (r2, "R2"), (r3, "R3"))]
    if any(value <= 0 for value in resistors):
        raise SpreadError(f"R1, R2 and R3 must be above 0 ohm, not {resistors}")
    for path, what in ((netlist, "netlist"), (library, "model library")):
        if not Path(path).is_file():
            raise SpreadError(f"no {what} at {path}")
    text = monte_carlo_deck(netlist, library, current_a, samples, seed, temp_c)
    samples = int(samples)
    celsius = float(temp_c)

    # run every sample in one ngspice process
    name = f"hbt_array_mc_{celsius:g}c.cir"
    expect = [f"{quantity}_{index}" for index in range(samples)
              for quantity in ("va", "vq2", "temp")]
    values = ngspice.run(text, folder, name=name, expect=expect)

    # check that every sample ran at the asked temperature
    for index in range(samples):
        if abs(values[f"temp_{index}"] - celsius) > 1e-6:
            raise SpreadError(f"{Path(folder) / name}: sample {index} ran at "
                              f"{values[f'temp_{index}']} C, not {celsius:g} C")

    # refuse equal samples, since they mean that the mismatch was never redrawn
    va = tuple(values[f"va_{index}"] for index in range(samples))
    vq2 = tuple(values[f"vq2_{index}"] for index in range(samples))
    if len(set(zip(va, vq2))) < samples:
        raise SpreadError(f"{Path(folder) / name}: two samples gave the same va and vq2, "
                          "so the mismatch was not redrawn")

    # reduce the samples to vref
    vref = vref_of(va, vq2, *resistors)
    mean = float(np.mean(vref))
    sigma = float(np.std(vref, ddof=1))
    return Spread(celsius=celsius, current=float(current_a), seed=int(seed), va=va, vq2=vq2,
                  vref=tuple(float(value) for value in vref), mean=mean, sigma=sigma,
                  relative_sigma=sigma / mean)
