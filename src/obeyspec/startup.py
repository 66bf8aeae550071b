# Start-up of the reference

import math
from dataclasses import dataclass

from obeyspec.mosfet import LEAST_WIDTH, by_density

# The sensed copy is the Q3 current mirrored by SENSE_GAIN, and the pull-up sets the threshold
# at THRESHOLD_SHARE of that copy at typ, 27 C and the nominal supply. The threshold grows when
# cold and at the top of the supply while the copy falls when cold, so the share is kept low
# enough that the copy stays SENSE_MARGIN times above the threshold at every corner.
SENSE_GAIN = 2.0
THRESHOLD_SHARE = 0.2
SENSE_MARGIN = 1.5

# inversion levels as current per square, with the lengths they go with
SENSE_DENSITY = 1.2e-6     # sense diode, moderate inversion on a 5 um gate
SENSE_LENGTH = 5e-6
# the pull-up is probed at this length and scaled, since a long device fully on carries a
# current in inverse proportion to its length
PULL_UP_PROBE_LENGTH = 100e-6
# The starter, fully on, carries STARTER_MARGIN times the branch current at the corner and
# temperature where it is weakest against it, so that it drives the core out of the dead
# zone alone. It is probed at STARTER_PROBE_LENGTH and its length scaled.
STARTER_MARGIN = 1.2
STARTER_PROBE_LENGTH = 10e-6
STARTER_SHORTEST = 2e-6
STARTER_VDS = 0.6          # vbc in a dead-zone state
# In a dead-zone state va and vb differ by tens of millivolts at most, so the pair lifts the
# second stage's gate through Cc with a small share of its tail current, which took the
# sensor's first schematic up to 188 us to start. A source follower from vdd, gated by the
# start-up node, lifts that gate within KICK_SHARE of the start-up row's limit; it is probed
# at KICK_PROBE_LENGTH with KICK_DRIVE of gate drive and its length scaled.
KICK_SHARE = 0.1
KICK_DRIVE = 1.0
KICK_PROBE_LENGTH = 10e-6


@dataclass(frozen=True)
class Startup:
    sense_diode: tuple
    sense_mirror: tuple
    pull_up: tuple


def size(q3_current, pull_up_probe):
    """Sizes of the sense path from the Q3 copy at typ, 27 C, and of the pull-up from its
    current at PULL_UP_PROBE_LENGTH there."""
    sense_diode = by_density(q3_current, SENSE_DENSITY, SENSE_LENGTH)
    sense_mirror = (round(sense_diode[0] * SENSE_GAIN * 1e8) / 1e8, sense_diode[1])
    threshold = THRESHOLD_SHARE * SENSE_GAIN * q3_current
    length = round(PULL_UP_PROBE_LENGTH * pull_up_probe / threshold * 1e6) / 1e6
    return Startup(sense_diode, sense_mirror, (LEAST_WIDTH, length))


def starter(pairs):
    """The starter from (its current at STARTER_PROBE_LENGTH fully on, the branch current)
    at each corner and temperature: the length at which the weakest pair holds the margin."""
    pairs = list(pairs)
    if not pairs or not all(isinstance(value, (int, float)) and math.isfinite(value)
                            and value > 0 for pair in pairs for value in pair):
        raise ValueError(f"the starter needs positive currents at every point, not {pairs}")
    weakest = min(probe / branch for probe, branch in pairs)
    length = round(STARTER_PROBE_LENGTH * weakest / STARTER_MARGIN * 1e8) / 1e8

    # widen a short starter instead, since its current scales with 1/L only when it is long
    if length < STARTER_SHORTEST:
        width = round(LEAST_WIDTH * STARTER_SHORTEST / length * 1e8) / 1e8
        return (width, STARTER_SHORTEST)
    return (LEAST_WIDTH, length)


def scaled(probe_current, probe_length, size):
    """The current of a long device at its drawn length, from its current at the probe's."""
    return probe_current * probe_length / size[1]


def kick(cc, vo1, startup_limit_s, kick_probe):
    """The source follower that lifts vo1 through Cc within KICK_SHARE of the start-up limit,
    from its current at KICK_PROBE_LENGTH."""
    needed = cc * vo1 / (KICK_SHARE * startup_limit_s)
    length = round(KICK_PROBE_LENGTH * kick_probe / needed * 1e8) / 1e8
    return (LEAST_WIDTH, max(length, LEAST_WIDTH)), needed


def threshold(pull_up_probe, pull_up):
    """The pull-up's current at its drawn length, from its current at the probe length."""
    return scaled(pull_up_probe, PULL_UP_PROBE_LENGTH, pull_up)


def sense_current(q3_current, sizes):
    return q3_current * (sizes.sense_mirror[0] / sizes.sense_mirror[1]) / \
        (sizes.sense_diode[0] / sizes.sense_diode[1])


def too_weak(starter, branch):
    """The starter, fully on, must carry the whole branch current, so that with the
    amplifier's second stage off the core is driven out of the dead zone."""
    if not (isinstance(starter, float) and isinstance(branch, float)
            and starter >= 0 and branch > 0):
        raise ValueError(f"start-up check: starter {starter!r} A and branch {branch!r} A "
                         f"must be a current and a positive current")
    return starter < branch
