# Spread of vref: sizing attempts

The locked `spread` row holds the sigma/mean of `op.vref` over 40 mismatch samples at the typical corner, at 3.0 and 3.6 V and at -40, 27 and 125 C, to 1 % or less. The array alone gives about 0.68 % at 125 C, so the amplifier offset, the mirror pairs and the resistors share what is left under the plan's whole-block target of 0.85 %. Each attempt at the sizing is recorded here with what was changed, the sigma/mean at 125 C and the run that measured it.

| Attempt | What was changed | Budget of `size ref` at 125 C | Measured at 125 C (40 samples) | Run |
|---|---|---|---|---|
| 1 | None. The sizing of issue 9 as `size ref` writes it: M = 25, an offset of 0.297 mV (pair 80/14 um, load 20/40 um), mirror units 5/10 um with 29 rppd segments of degeneration, rppd segments 1 um wide. | 0.770 % (array 0.650, offset 0.299, mirror 0.271, resistors 0.084) | 0.794 % at 3.0 V and at 3.6 V | `signoff run signoff/ref_pmu.toml` on the schematic, 2026-12-25 |
| 2 | Not aimed at the spread. A low-pass ahead of the tail's gate (a PMOS of 0.3/50 um and a MIM of 26 um square) and Cc of 7.78 pF were added for the phase margin. | 0.770 % (unchanged) | 0.585 % at 3.0 V and at 3.6 V | `signoff run signoff/ref_pmu.toml` on the schematic, 2026-12-25 |
| 3 | Not aimed at the spread. The budget follows the supply row (I_P of 1.068 uA instead of 1 uA), every device is sized from its current, and a kick lifts the second stage's gate at start-up. M = 25, an offset of 0.295 mV (pair 80/14 um, load 21.47/40 um), mirror units 5.37/10 um with 39 rppd segments of degeneration. | 0.764 % (array 0.648, offset 0.295, mirror 0.262, resistors 0.087) | 0.790 % at 3.0 V and at 3.6 V (0.655 % at 27 C, 0.572 % at -40 C) | `signoff sim signoff/ref_pmu.toml op tc psrr startup line noise loop --schematic`, 2026-12-25 |

Every attempt meets the row, so no sizing was aimed at it. At the other temperatures attempt 1 gave 0.629 % at 27 C and 0.534 % at -40 C, and attempt 2 gave 0.483 % and 0.423 %, at both supplies. The new devices of attempt 2 change the order of the random draws, so its 40 samples are not those of attempt 1. Its figure lies below the 0.678 % that 200 samples of the array alone gave, which shows how far a 40-sample figure moves, and why the budget keeps the whole block near 0.85 %.

Another draw of the same sizing as attempt 2, `obeyspec verify ref_pmu --corners typ,slow,fast --mc 40 --seed 11` on 2026-12-25, gave 0.793 % at typ, 0.788 % at slow and 0.797 % at fast, all at 125 C, so the 0.585 % of the default draw is a low one and the block's spread at 125 C lies near 0.8 %.

Note that the samples that signoff draws are the same in every run, so this figure repeats exactly until the circuit changes.

For attempt 3, the sizing that this release draws, 200 samples at 125 C give a sigma/mean of 0.770 % at 3.0 V and at 3.6 V (`signoff sim signoff/ref_pmu.toml op --schematic --samples 200 --at temp=125 --at vdd=3.0,3.6`, 2026-12-25), with vref from 0.5845 to 0.6125 V. That lies 0.6 % above the budget's 0.764 % and 23 % under the row's 1 %. The sensor's reference, sized by the same rules, gave 0.784 % at 125 C and 3.0 V over the row's 40 samples.
