<!-- written by python -m obeyspec.robustness (make study-robustness); run it again rather than editing this file -->
# Robustness of the small-signal benches

15 designs and 504 runs. Each design's own time, from its specification to signoff's output, adds up to 5640 s, one design a core. This table was written on 2026-12-27 from the designs that earlier runs of the study finished, and nothing was run for it.

| Design | vref (V) | Supply row (uA) | Sizing | Runs with a figure | Time (s) |
|---|---|---|---|---|---|
| pmu_extracted | 0.6 | 15 | pmu after extraction | 72 of 72 | 657 |
| v045_i06 | 0.45 | 6 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v045_i09 | 0.45 | 9 | sized | 72 of 72 | 773 |
| v045_i12 | 0.45 | 12 | sized | 69 of 72 | 1082 |
| v050_i09 | 0.5 | 9 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v050_i12 | 0.5 | 12 | sized | 72 of 72 | 618 |
| v050_i15 | 0.5 | 15 | sized | 72 of 72 | 557 |
| v055_i05 | 0.55 | 5 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v055_i12 | 0.55 | 12 | sized | 72 of 72 | 1046 |
| v060_i08 | 0.6 | 8 | sized | 72 of 72 | 907 |
| v065_i09 | 0.65 | 9 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v065_i14 | 0.65 | 14 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v070_i07 | 0.7 | 7 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v075_i10 | 0.75 | 10 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |
| v075_i15 | 0.75 | 15 | not finished: the study was stopped before this design's runs ended | 0 of 0 | 0 |

Runs that gave a figure, over the designs, by bench and condition:

| Bench | Corner | Temperature (C) | Supply (V) | With a figure |
|---|---|---|---|---|
| op | typ | -40 | 3 | 7 of 7 |
| op | typ | -40 | 3.6 | 7 of 7 |
| op | typ | 125 | 3 | 7 of 7 |
| op | typ | 125 | 3.6 | 7 of 7 |
| op | slow | -40 | 3 | 7 of 7 |
| op | slow | -40 | 3.6 | 7 of 7 |
| op | slow | 125 | 3 | 7 of 7 |
| op | slow | 125 | 3.6 | 7 of 7 |
| op | fast | -40 | 3 | 7 of 7 |
| op | fast | -40 | 3.6 | 7 of 7 |
| op | fast | 125 | 3 | 7 of 7 |
| op | fast | 125 | 3.6 | 7 of 7 |
| tc | typ | -40 | 3 | 7 of 7 |
| tc | typ | -40 | 3.6 | 7 of 7 |
| tc | typ | 125 | 3 | 7 of 7 |
| tc | typ | 125 | 3.6 | 7 of 7 |
| tc | slow | -40 | 3 | 7 of 7 |
| tc | slow | -40 | 3.6 | 7 of 7 |
| tc | slow | 125 | 3 | 7 of 7 |
| tc | slow | 125 | 3.6 | 7 of 7 |
| tc | fast | -40 | 3 | 7 of 7 |
| tc | fast | -40 | 3.6 | 7 of 7 |
| tc | fast | 125 | 3 | 7 of 7 |
| tc | fast | 125 | 3.6 | 7 of 7 |
| psrr | typ | -40 | 3 | 7 of 7 |
| psrr | typ | -40 | 3.6 | 7 of 7 |
| psrr | typ | 125 | 3 | 7 of 7 |
| psrr | typ | 125 | 3.6 | 6 of 7 |
| psrr | slow | -40 | 3 | 7 of 7 |
| psrr | slow | -40 | 3.6 | 7 of 7 |
| psrr | slow | 125 | 3 | 7 of 7 |
| psrr | slow | 125 | 3.6 | 7 of 7 |
| psrr | fast | -40 | 3 | 7 of 7 |
| psrr | fast | -40 | 3.6 | 7 of 7 |
| psrr | fast | 125 | 3 | 7 of 7 |
| psrr | fast | 125 | 3.6 | 7 of 7 |
| line | typ | -40 | 3 | 7 of 7 |
| line | typ | -40 | 3.6 | 7 of 7 |
| line | typ | 125 | 3 | 7 of 7 |
| line | typ | 125 | 3.6 | 6 of 7 |
| line | slow | -40 | 3 | 7 of 7 |
| line | slow | -40 | 3.6 | 7 of 7 |
| line | slow | 125 | 3 | 7 of 7 |
| line | slow | 125 | 3.6 | 7 of 7 |
| line | fast | -40 | 3 | 7 of 7 |
| line | fast | -40 | 3.6 | 7 of 7 |
| line | fast | 125 | 3 | 7 of 7 |
| line | fast | 125 | 3.6 | 7 of 7 |
| noise | typ | -40 | 3 | 7 of 7 |
| noise | typ | -40 | 3.6 | 7 of 7 |
| noise | typ | 125 | 3 | 7 of 7 |
| noise | typ | 125 | 3.6 | 6 of 7 |
| noise | slow | -40 | 3 | 7 of 7 |
| noise | slow | -40 | 3.6 | 7 of 7 |
| noise | slow | 125 | 3 | 7 of 7 |
| noise | slow | 125 | 3.6 | 7 of 7 |
| noise | fast | -40 | 3 | 7 of 7 |
| noise | fast | -40 | 3.6 | 7 of 7 |
| noise | fast | 125 | 3 | 7 of 7 |
| noise | fast | 125 | 3.6 | 7 of 7 |
| loop | typ | -40 | 3 | 7 of 7 |
| loop | typ | -40 | 3.6 | 7 of 7 |
| loop | typ | 125 | 3 | 7 of 7 |
| loop | typ | 125 | 3.6 | 7 of 7 |
| loop | slow | -40 | 3 | 7 of 7 |
| loop | slow | -40 | 3.6 | 7 of 7 |
| loop | slow | 125 | 3 | 7 of 7 |
| loop | slow | 125 | 3.6 | 7 of 7 |
| loop | fast | -40 | 3 | 7 of 7 |
| loop | fast | -40 | 3.6 | 7 of 7 |
| loop | fast | 125 | 3 | 7 of 7 |
| loop | fast | 125 | 3.6 | 7 of 7 |

Misses: 3.

| Design | Bench | Corner | Temperature (C) | Supply (V) | Cause |
|---|---|---|---|---|---|
| v045_i12 | psrr | typ | 125 | 3.6 | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see sim/spec/psrr/typ_temp_125.0_vdd_3.6/run.log; psrr: vdd - vbpp at 0.806 V or less (no diode current), vref outside 0.375 to 0.525 V, or an operating point that the walk to this temperature did not find, so no figure is printed |
| v045_i12 | line | typ | 125 | 3.6 | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see sim/spec/line/typ_temp_125.0_vdd_3.6/run.log; Error: Transient op failed, timestep too small |
| v045_i12 | noise | typ | 125 | 3.6 | ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see sim/spec/noise/typ_temp_125.0_vdd_3.6/run.log; noise: vdd - vbpp at 0.806 V or less (no diode current), vref outside 0.375 to 0.525 V, or an operating point that the walk to this temperature did not find, so no figure is printed |
