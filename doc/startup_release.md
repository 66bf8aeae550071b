# The start-up hold before and after

The tables below compare the start-up bench whose hold was an ngspice switch (the decks of commit 4e1adc8) with the same decks given the present hold, which falls by a factor e every 100 ns from the ramp's end. The guards of the present decks, which came from the design file later, do not move a settle time. These runs drove the falling hold from a control node, and the present decks drive it from time. For pmu and the sensor both rows ran again with the present decks on 2026-12-26 and gave every settle time within 1 ns of the column after, while the third design was not run again. Both ran with `signoff sim ... startup --schematic` in a scratch copy of this repository on 2026-12-26, on pmu, the sensor and a third design sized from pmu's specification with vref at 0.5 V and a PSRR row of 50 dB. The settle times are in us.

## The start-up row, 48 runs

| run | pmu before | pmu after | sensor before | sensor after | third before | third after |
|---|---|---|---|---|---|---|
| fast hold 0 1m -40 3.0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| fast hold 0 1m -40 3.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| fast hold 0 1m 125 3.0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| fast hold 0 1m 125 3.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| fast hold 0 1u -40 3.0 | 15.06 | 15.05 | 32.94 | 32.94 | 20.67 | 20.66 |
| fast hold 0 1u -40 3.6 | 10.28 | 10.28 | 22.17 | 22.17 | 11.93 | 11.93 |
| fast hold 0 1u 125 3.0 | 22.44 | 22.44 | 43.84 | 43.85 | 26.30 | 26.30 |
| fast hold 0 1u 125 3.6 | 13.48 | 13.47 | 31.84 | 31.84 | 11.87 | 11.86 |
| fast hold 1 1m -40 3.0 | 14.03 | 13.94 | 34.56 | 34.54 | 16.46 | 16.41 |
| fast hold 1 1m -40 3.6 | 8.56 | 8.44 | 23.94 | 23.91 | 8.84 | 8.77 |
| fast hold 1 1m 125 3.0 | 22.29 | 22.25 | 41.12 | 41.14 | 26.86 | 26.80 |
| fast hold 1 1m 125 3.6 | 14.20 | 14.14 | 30.25 | 30.24 | 18.09 | 17.80 |
| fast hold 1 1u -40 3.0 | 15.19 | 15.18 | 33.38 | 33.39 | 20.70 | 20.59 |
| fast hold 1 1u -40 3.6 | 10.64 | 10.18 | 22.47 | 22.48 | 11.90 | 11.63 |
| fast hold 1 1u 125 3.0 | 22.70 | 22.83 | 44.47 | 44.49 | 26.52 | 26.63 |
| fast hold 1 1u 125 3.6 | 13.83 | 14.05 | 32.41 | 32.43 | 12.14 | 12.33 |
| slow hold 0 1m -40 3.0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| slow hold 0 1m -40 3.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| slow hold 0 1m 125 3.0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| slow hold 0 1m 125 3.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| slow hold 0 1u -40 3.0 | 21.57 | 21.56 | 54.83 | 54.84 | 28.56 | 28.55 |
| slow hold 0 1u -40 3.6 | 16.21 | 16.21 | 35.28 | 35.28 | 19.62 | 19.63 |
| slow hold 0 1u 125 3.0 | 31.46 | 31.46 | 67.92 | 67.93 | 37.44 | 37.44 |
| slow hold 0 1u 125 3.6 | 20.46 | 20.46 | 48.17 | 48.18 | 18.26 | 18.26 |
| slow hold 1 1m -40 3.0 | 23.20 | 23.19 | 62.13 | 62.13 | 23.72 | 23.75 |
| slow hold 1 1m -40 3.6 | 14.05 | 13.96 | 38.41 | 38.38 | 13.90 | 13.83 |
| slow hold 1 1m 125 3.0 | 31.12 | 31.11 | 64.75 | 64.84 | 37.15 | 37.21 |
| slow hold 1 1m 125 3.6 | 20.54 | 20.50 | 46.72 | 46.74 | 23.57 | 23.47 |
| slow hold 1 1u -40 3.0 | 21.79 | 21.93 | 55.17 | 55.17 | 24.76 | 24.63 |
| slow hold 1 1u -40 3.6 | 16.36 | 16.46 | 35.91 | 35.93 | 19.59 | 19.29 |
| slow hold 1 1u 125 3.0 | 31.74 | 31.84 | 68.52 | 68.54 | 37.68 | 37.76 |
| slow hold 1 1u 125 3.6 | 20.75 | 20.87 | 48.81 | 48.83 | 18.49 | 18.70 |
| typ hold 0 1m -40 3.0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| typ hold 0 1m -40 3.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| typ hold 0 1m 125 3.0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| typ hold 0 1m 125 3.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| typ hold 0 1u -40 3.0 | 18.22 | 18.21 | 41.83 | 41.83 | 26.45 | 26.44 |
| typ hold 0 1u -40 3.6 | 13.30 | 13.30 | 28.28 | 28.28 | 15.58 | 15.58 |
| typ hold 0 1u 125 3.0 | 26.61 | 26.61 | 54.60 | 54.61 | 31.51 | 31.51 |
| typ hold 0 1u 125 3.6 | 16.65 | 16.64 | 39.37 | 39.37 | 14.43 | 14.42 |
| typ hold 1 1m -40 3.0 | 17.72 | 17.65 | 45.83 | 45.82 | 19.91 | 19.93 |
| typ hold 1 1m -40 3.6 | 11.03 | 10.93 | 30.41 | 30.38 | 11.08 | 10.99 |
| typ hold 1 1m 125 3.0 | 26.38 | 26.36 | 51.56 | 51.64 | 31.57 | 31.58 |
| typ hold 1 1m 125 3.6 | 16.99 | 16.94 | 37.71 | 37.73 | 20.39 | 20.22 |
| typ hold 1 1u -40 3.0 | 18.38 | 18.50 | 42.27 | 42.29 | 26.46 | 26.30 |
| typ hold 1 1u -40 3.6 | 13.35 | 13.22 | 28.62 | 28.63 | 15.59 | 15.34 |
| typ hold 1 1u 125 3.0 | 26.90 | 26.99 | 55.23 | 55.25 | 31.73 | 31.81 |
| typ hold 1 1u 125 3.6 | 16.95 | 17.13 | 40.00 | 40.02 | 14.64 | 14.89 |

| Design | Runs with a value, before and after | Before (us) | After (us) | After less before (us) |
|---|---|---|---|---|
| pmu, startup | 48 and 48 | 0.00 to 31.74 | 0.00 to 31.84 | -0.458 to +0.225 |
| pmu, startup_mc (40 samples) | 40 and 40 | 17.80 to 18.72 | 17.85 to 18.73 | -0.048 to +0.123 |
| sensor, startup | 48 and 48 | 0.00 to 68.52 | 0.00 to 68.54 | -0.036 to +0.086 |
| sensor, startup_mc (40 samples) | 40 and 40 | 41.84 to 42.98 | 41.86 to 43.00 | +0.013 to +0.017 |
| third, startup | 48 and 48 | 0.00 to 37.68 | 0.00 to 37.76 | -0.307 to +0.247 |
| third, startup_mc (40 samples) | 40 and 40 | 24.43 to 27.69 | 24.32 to 27.54 | -0.221 to -0.097 |

## Where the switch stalled

At fast, held, 1 ms ramp, 125 C, 3.6 V, the nominal run and 40 mismatch samples of each design:

| Design | Runs with a value, before | After | After less before, where both gave one (us) |
|---|---|---|---|
| third | 15 of 41 (26 samples stalled) | 41 of 41 | -0.43 to -0.19 |
| pmu | 39 of 41 (samples 12 and 35 stalled) | 41 of 41 | -0.07 to -0.06 |
| sensor | 41 of 41 | 41 of 41 | -0.01 to 0.00 |
