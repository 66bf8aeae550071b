# obeyspec-refsizer

obeyspec-refsizer sizes the reference and bias cells of an SG13G2 chip from equations. Its Python tool `obeyspec` works out the sizes, fills xschem and ngspice templates with them and drives ngspice, and the external tool `signoff` judges the result against a locked specification. The flow is proved on `ref_pmu`, a 0.6 V current-mode sub-bandgap (Banba) reference that runs from 3.0 to 3.6 V. The reference is laid out in Magic and signed off after extraction, and it is built cell by cell. The first central cell, and the only one built so far, is `hbt_array`, the 1:8 npn13G2 array of the reference core.

## Setting up

You need the tools listed under [Tools and packages](#tools-and-packages) on the machine, and `PDK_ROOT` must point at the kit folder that holds `ihp-sg13g2`.

```sh
export PDK_ROOT=/path/to/pdks
make
make test
```

`make` creates the virtual environment in `.venv`, builds every netlist and GDS from source and runs `signoff run signoff/ref_pmu.toml`. `make test` runs the test suite as CI runs it. It regenerates the typed-out views into `build/generated`, builds the netlists and GDS, then runs pytest. Everything that make or signoff writes goes under `build/`, which is never committed.

CI runs `.ci/run`. The script installs what it uses, runs `make test`, then runs `signoff run signoff/ref_pmu.toml` whole and prints `signoff/pending`.

## Sign-off

`signoff` is a tool that the project needs on the machine. It is not a Python package. It judges DRC (with the kit's KLayout deck), LVS (Magic extraction and netgen), extraction, and every row of the locked specification over the corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, which CI prints.

The specification is locked. The files `signoff/*.limits.toml` and `specs/*.toml` are copies of the locked files and are never edited.

## Tools and packages

| Tool or package | Version seen on this machine | Where it comes from |
|---|---|---|
| Python | 3.11.7 (3.10 or later is needed) | the machine |
| numpy, scipy, jinja2, pytest | 2.4.6, 1.17.1, 3.1.6, 9.2.0 | PyPI, installed into `.venv` by `make venv` |
| xschem | 3.4.7 | the machine |
| Magic | 8.3.629 | the machine |
| netgen | 1.5.321 | the machine |
| ngspice | 45 | the machine |
| KLayout | 0.30.8 (used by signoff for DRC) | the machine |
| ihp-sg13g2 PDK | 0.3.0 | the machine, under `PDK_ROOT` |
| signoff | 1.6c | the machine |
| GNU make | 4.4.1 | the machine |

None of xschem, Magic, netgen, ngspice, KLayout, the kit or signoff is served by a package registry here. They are expected on the machine, and `.ci/run` checks for each of them and stops with a clear message when one is missing.

Two parts of the usual flow do not serve this project, and something else stands in for them:

- The flow's `make lvs` does not work as installed, so LVS is the Magic and netgen run inside signoff.
- Magic's own npn generator gives GDS that the kit's deck refuses, so the layout reads the kit's `npn13G2` cell from `sg13g2_pr.gds` after `gds readonly true`.

## Commands

| Command | State | What it does |
|---|---|---|
| `obeyspec array --side 5` | built | types out the array's schematic and symbol (`xschem/hbt_array/`) and its placement (`layout/hbt_array/placement.tcl`), with M = side squared; `--out` writes under another root |
| `obeyspec characterise` | not built yet | says so, writes nothing and exits non-zero |
| `obeyspec size ref` | not built yet | says so, writes nothing and exits non-zero |
| `obeyspec verify` | not built yet | says so, writes nothing and exits non-zero |
| `obeyspec size bias` | not built yet | says so, writes nothing and exits non-zero |

Every file that `obeyspec array` writes begins with a line that names the command that made it. Edit the templates in `src/obeyspec/templates/` and run the command again rather than editing its output.

## The cell hbt_array

The array is a 3 x 3 grid of units, and every unit is 5 x 5 npn13G2 devices (M = 25). Q1 is the centre unit and Q2 is the eight units around it (200 devices), so both share one centroid. A ring of 64 dummy devices, with collector, base and emitter on `vss`, surrounds the grid, and a closed ptap guard ring surrounds the dummies. That makes 17 x 17 device sites and 289 devices in all.

The kit's `npn13G2` cell is placed at a pitch of 5.8 x 6.21 um instead of its 6.7 x 7.11 um outline. At this pitch the substrate ring of each device lies on its neighbour's, and the shared rings carry contacts and a Metal1 grid to `vss`.

| Port | Connects |
|---|---|
| `va` | collector and base of Q1 |
| `vq2` | collector and base of Q2 |
| `vss` | emitters, dummies, guard ring and substrate |

The side of a unit is a parameter of the generator and of the layout script, because `obeyspec size ref` will choose it. In a scratch copy of this repository on 2026-12-25, `obeyspec array` with sides 1, 3 and 4, followed by `make netlists gds` and `signoff run signoff/ref_pmu.toml --only drc,lvs`, passed DRC and LVS at each side.

The emitters of each column run on Metal2 to the guard ring. Each collector is strapped to its base on Metal1. Q1 and Q2 are gathered on Metal3 row lines and Metal4 verticals, and the ports `va` and `vq2` are labelled on Metal4 above the guard ring. `vss` is labelled on the guard ring's Metal1.

## First sign-off

The figures below come from `signoff run signoff/ref_pmu.toml` on this repository on 2026-12-25.

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 289 devices and 3 ports match |
| pex | 465.1 fF of wiring |
| `hbt_array.area_um2` | 11409 |
| rebuilt | the committed schematic, symbol and placement equal the regenerated ones |

The `dvbe` row compares dVbe of the array with VT ln 8, with an equal current of 1 uA fed into Q1 and into Q2, and allows at most 5 %. After extraction it gave these errors:

| Corner | 27 C | 125 C |
|---|---|---|
| typ | 2.350 % | 4.780 % |
| slow | 2.359 % | 4.791 % |
| fast | 2.344 % | 4.772 % |

Note that the margin at 125 C is small (the worst case is 4.791 % against 5 %), as the plan expected.

The run ended in `SIGNOFF OPEN`, because every row that failed belongs to a part that is not built yet and stands on the pending list.

### The error against current density

`make study-density` runs `benches/hbt_array/dvbe_density.sp`, a study deck that is not a signoff bench, on the array's schematic at one HBT corner (`HBT_CORNER`, by default `hbt_typ`). It sets the current in each unit device of Q1 from 4 nA to 4 uA, a decade a step, and Q2's devices carry an eighth of that. The run on 2026-12-25 at `hbt_typ` gave these errors of dVbe against VT ln 8:

| Current per Q1 device | 27 C | 125 C |
|---|---|---|
| 4 nA | 2.48 % | 12.32 % |
| 40 nA (the `dvbe` bench) | 2.35 % | 4.78 % |
| 400 nA | 2.35 % | 4.10 % |
| 4 uA | 2.52 % | 4.17 % |

The 40 nA line is the `dvbe` bench's 1 uA into 25 devices; on the schematic it gives the same figures as the `dvbe` row after extraction at typ (2.350 % and 4.780 %). At 125 C the error climbs fast below 40 nA a device, so the limit of 5 % holds only while the current density stays near that of the bench or above it. When `obeyspec size ref` chooses M and the branch current, it must keep the Q1 device current at about 40 nA or more, or fit the dVbe ideality at the real density (`obeyspec characterise --devices`).

## Repository

| Folder | Contents |
|---|---|
| `src/obeyspec/` | the tool and its jinja2 templates |
| `specs/` | the locked sizing specifications |
| `design/` | sizes written by the tool (empty until `size ref` is built) |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice testbenches |
| `layout/` | Magic Tcl scripts and their parameters |
| `checks/` | the layout check and the rule scripts of the project's own (not written yet) |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (inputs the project writes itself), `fixtures/` (files taken from elsewhere, with their source named) and `faults/` (planted patches) |
| `doc/` | documents, among them the design review |

## Further reading

The findings of the plan's review, and the test or run that covers each of them, are kept in `doc/design_review.rst`.
