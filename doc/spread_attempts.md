# Spread of vref: sizing attempts

The locked `spread` row holds the sigma/mean of `op.vref` over 40 mismatch samples at the typical corner, at 3.0 and 3.6 V and at -40, 27 and 125 C, to 1 % or less. The array alone gives about 0.68 % at 125 C, so the amplifier offset, the mirror pairs and the resistors share what is left under the plan's whole-block target of 0.85 %. Each attempt at the sizing is recorded here with what was changed, the sigma/mean at 125 C and the run that measured it.

| Attempt | What was changed | Budget of `size ref` at 125 C | Measured at 125 C (40 samples) | Run |
|---|---|---|---|---|
| 1 | None. The sizing of issue 9 as `size ref` writes it: M = 25, an offset of 0.297 mV (pair 80/14 um, load 20/40 um), mirror units 5/10 um with 29 rppd segments of degeneration, rppd segments 1 um wide. | 0.770 % (array 0.650, offset 0.299, mirror 0.271, resistors 0.084) | 0.794 % at 3.0 V and at 3.6 V | `signoff run signoff/ref_pmu.toml` on the schematic, 2026-12-25 |

The first attempt meets the row, so no other sizing was tried. At the other temperatures the same run gave 0.629 % at 27 C and 0.534 % at -40 C, at both supplies. The measured figure lies 3 % above the tool's budget, which is within the 11 % that a 40-sample sigma spreads by.

Note that the samples that signoff draws are the same in every run, so this figure repeats exactly until the circuit changes.
