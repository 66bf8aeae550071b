# Start-up of the reference

import math
from dataclasses import dataclass

from obeyspec.characterise import SCALES
from obeyspec.mosfet import LEAST_WIDTH, by_density
from obeyspec.spec import RAMP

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
# The starter, fully on with its gate at the supply's top, carries STARTER_CEILING times the
# branch current where it is strongest against it, so that it alone never lifts the core past
# its operating point. A stronger starter overshoots the core while the loop pulls the second
# stage's gate down against it, and when the starter lets go the core falls back and is
# started again, a relaxation cycle that is stable at -40 C. In a dead-zone state the kick
# holds the second stage's gate up as well, and the two together must carry the branch
# current (too_weak). The starter is probed at STARTER_PROBE_LENGTH and its length scaled.
STARTER_CEILING = 1.0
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
    at each corner and temperature: the length at which the strongest pair carries
    STARTER_CEILING times the branch current."""
    pairs = list(pairs)
    if not pairs or not all(isinstance(value, (int, float)) and math.isfinite(value)
                            and value > 0 for pair in pairs for value in pair):
        raise ValueError(f"the starter needs positive currents at every point, not {pairs}")
    strongest = max(probe / branch for probe, branch in pairs)
    length = round(STARTER_PROBE_LENGTH * strongest / STARTER_CEILING * 1e8) / 1e8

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


def too_weak(drive, branch):
    """The start-up's drive in a dead-zone state, the starter fully on and the second stage
    with its gate held up by the kick, must carry the whole branch current, so that the core
    is driven out of the dead zone whatever the pair does."""
    if not (isinstance(drive, float) and isinstance(branch, float)
            and drive >= 0 and branch > 0):
        raise ValueError(f"start-up check: drive {drive!r} A and branch {branch!r} A "
                         f"must be a current and a positive current")
    return drive < branch


# ---------------------------------------------------------------- the start-up estimate
#
# The startup bench's waveforms (pmu and the sensor on their schematics, typ, -40 C, 3.0 V,
# and slow, 125 C and fast, -40 C, 3.6 V, 2026-12-26) show how the reference starts from
# the held zero-current state. The kick lifts the second stage's gate vo1 through Cc, the
# core comes up and overshoots, and the tail's gate, which the filter's MIM held at vdd,
# falls through the filter's PMOS towards vbp.
# Until the tail carries a good share of its current the pair cannot hold the core, which
# may fall back and be started again; then the pair pulls vo1 back down through Cc and the
# loop settles into the band. The estimate adds these parts:
#   kick     Cc lifted to the second stage's gate voltage by the kick's current with
#            KICK_DRIVE of gate drive (the start-up node sits about that far above vo1);
#   lift     the same, less the ramp: the part of the kick's lift that the ramp has not done
#            before the hold lets go (the kick part less 1 us after a 1 us ramp, none
#            after 1 ms);
#   filter   the tail's gate from vdd to vbp's final level plus the swing that halves the
#            tail's current, a transient of the filter's PMOS and MIM alone;
#   loop     the loop into the band at the condition's unity-gain frequency.
# The pull-back of vo1 after the overshoot is not modelled apart: the kick part stands for
# it. TAIL_SHARE and that stand-in are fitted to the startup bench of pmu and the sensor; in
# pmu's bench the held 1 us and 1 ms ramps lay about one kick part apart. The README tables
# the estimate against the bench at every condition. After a ramp that is not held the core
# starts during the ramp, so the estimate is the held one less the ramp, or 0.
TAIL_SHARE = 0.5
# the filter's transient runs to FILTER_SPAN times the row's limit in FILTER_POINTS steps
FILTER_SPAN = 10
FILTER_POINTS = 4000


def ramp_seconds(text):
    """A ramp of the specification, such as "1u", in seconds, read as the specification
    reads it."""
    match = RAMP.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise ValueError(f"a ramp is a time with a suffix f, p, n, u or m, not {text!r}")
    value = float(match.group(1))
    if not value > 0:
        raise ValueError(f"a ramp must be a time above 0, not {text!r}")
    return value * SCALES[match.group(2)]


def lift(kick, ramp):
    """The part of the kick's lift of vo1 (s) that a ramp of ramp seconds has not done
    before the hold lets go."""
    return max(0.0, kick - ramp)


@dataclass(frozen=True)
class Condition:
    corner: str
    celsius: float
    vdd: float
    ramp: str
    hold: int

    @property
    def name(self):
        """The condition as the startup bench names it."""
        return (f"{self.corner} hold={self.hold} ramp={self.ramp} temp={self.celsius:g} "
                f"vdd={self.vdd:.1f}")

    @property
    def key(self):
        """The condition as a bare TOML key, such as slow_hold1_1u_125c_3v0."""
        supply = f"{self.vdd:.1f}".replace(".", "v")
        return f"{self.corner}_hold{self.hold}_{self.ramp}_{self.celsius:g}c_{supply}"


def settle(kick, filter_time, loop, ramp, hold):
    """The start-up estimate (s) at one condition from its three parts (s), after a ramp of
    ramp seconds, held (hold = 1) or not (hold = 0)."""
    for name, value in (("kick", kick), ("filter", filter_time), ("loop", loop),
                        ("ramp", ramp)):
        if not (isinstance(value, (int, float)) and not math.isnan(value) and value >= 0):
            raise ValueError(f"start-up estimate: the {name} part must be 0 s or more, "
                             f"not {value!r}")
    if hold not in (0, 1):
        raise ValueError(f"start-up estimate: hold must be 0 or 1, not {hold!r}")
    held = lift(kick, ramp) + kick + filter_time + loop
    return held if hold else max(0.0, held - ramp)


def worst(estimates):
    """The (condition, seconds) pair of the greatest estimate; of equal ones, the first."""
    estimates = list(estimates)
    if not estimates:
        raise ValueError("start-up estimate: no condition to pick from")
    for condition, seconds in estimates:
        if not (isinstance(seconds, (int, float)) and not math.isnan(seconds) and seconds >= 0):
            raise ValueError(f"start-up estimate at {condition}: {seconds!r} is no time")
    found = estimates[0]
    for item in estimates[1:]:
        if item[1] > found[1]:
            found = item
    return found


def swing(full_vgs, share_vgs, degeneration):
    """The tail's gate swing (V) from its full current to TAIL_SHARE of it: the gate's own
    swing and the part of the degeneration's drop that the current no longer makes."""
    if not (full_vgs > share_vgs > 0 and degeneration >= 0):
        raise ValueError(f"the tail's |vgs| must fall with its current: {full_vgs!r} V at "
                         f"the full current, {share_vgs!r} V at {TAIL_SHARE:g} of it")
    return full_vgs - share_vgs + (1 - TAIL_SHARE) * degeneration


def filter_deck(kit_lines, celsius, size, cap_side, cases, stop):
    """A transient of the filter alone at each (vdd, vbp, target) of cases: the filter's
    PMOS from vbp to the tail's gate, its gate on vss and its bulk on vdd, and the MIM from
    the tail's gate to vdd, which starts at vdd. Each case prints the first time at which the
    tail's gate reaches its target, interpolated, and whether it did."""
    lines = [f"* the tail's filter alone at {celsius:g} C, written by obeyspec size ref"]
    lines += kit_lines
    for index, (vdd, vbp, _) in enumerate(cases):
        lines += [f"Vdd{index} vdd{index} 0 {vdd:.6g}",
                  f"Vbp{index} vbp{index} 0 {vbp:.6g}",
                  f"XMRF{index} vbt{index} 0 vbp{index} vdd{index} sg13_hv_pmos "
                  f"w={size[0]:.4e} l={size[1]:.4e} ng=1 m=1",
                  f"XCF{index} vbt{index} vdd{index} cap_cmim w={cap_side:.4e} "
                  f"l={cap_side:.4e} m=1",
                  f".ic v(vbt{index})={vdd:.6g}"]
    lines += [".control", "set num_threads=1", f"option temp={celsius:g}",
              f"tran {stop / FILTER_POINTS:.4e} {stop:.4e} 0 {stop / FILTER_POINTS:.4e} uic",
              "let t = time", "let count = length(t)"]
    for index, (_, _, target) in enumerate(cases):
        lines += [f"let vt = v(vbt{index})",
                  # the first index at or below the target, from the last marked one
                  f"let marked = (vt le {target:.6g}) * (count - vector(count))",
                  "let k = count - vecmax(marked)",
                  "if vecmax(marked) = 0",
                  f"  echo \"reached_{index} = 0\"",
                  f"  echo \"time_{index} = 0\"",
                  "else",
                  f"  echo \"reached_{index} = 1\"",
                  "  if k = 0",
                  f"    echo \"time_{index} = 0\"",
                  "  else",
                  f"    let crossing = t[k - 1] + (vt[k - 1] - {target:.6g}) / (vt[k - 1] - vt[k]) "
                  "* (t[k] - t[k - 1])",
                  f"    echo \"time_{index} = $&crossing\"",
                  "  end",
                  "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_times(values, count):
    """The filter's time (s) of each case from the deck's printed values, or math.inf where
    the tail's gate never reached its target."""
    times = []
    for index in range(count):
        for name in (f"reached_{index}", f"time_{index}"):
            if name not in values:
                raise ValueError(f"the filter's transient printed no {name}")
        reached, seconds = values[f"reached_{index}"], values[f"time_{index}"]
        if reached not in (0, 1) or seconds < 0:
            raise ValueError(f"the filter's transient printed reached_{index} = {reached!r} "
                             f"and time_{index} = {seconds!r}")
        times.append(seconds if reached else math.inf)
    return times
