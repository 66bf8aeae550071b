# obeyspec-refsizer

obeyspec-refsizer sizes the reference and bias cells of an SG13G2 chip from equations. Its Python tool `obeyspec` works out the sizes, fills xschem and ngspice templates with them and drives ngspice, and the external tool `signoff` judges the result against a locked specification. The flow is proved on `ref_pmu`, a 0.6 V current-mode sub-bandgap (Banba) reference that runs from 3.0 to 3.6 V. The reference is laid out in Magic and signed off after extraction, and it is built cell by cell. The first central cell is `hbt_array`, the 1:8 npn13G2 array of the reference core, and `ref_pmu` itself is sized, drawn as a schematic and laid out, and signoff judges its rows after extraction, where every locked row holds. A second chip's specification, `specs/sensor.toml` (6 uA instead of 15 uA), is sized by the same command into `ref_sensor`, which shares the array and passes its rows on its schematic.

## Setting up

You need the tools listed under [Tools and packages](#tools-and-packages) on the machine, and `PDK_ROOT` must point at the kit folder that holds `ihp-sg13g2`.

```sh
export PDK_ROOT=/path/to/pdks
make
make test
```

`make` creates the virtual environment in `.venv`, builds every netlist and GDS from source, makes the reference's extracted netlist and runs `signoff run signoff/ref_pmu.toml`. `make test` runs the test suite as CI runs it. It builds the netlists and GDS, starts the extraction of `ref_pmu` (`make extracted`, see [The extracted netlist](#the-extracted-netlist)), regenerates the typed-out views into `build/generated` beside it, then runs pytest as two halves at once, each a fixed list of test files (`TESTS_FIRST` in the Makefile, and every other file), with its log under `build/pytest/`. Once the extraction has ended, `tests/test_extracted.py` runs on its netlists. Every log is printed at the end, and the failure of any part fails. Everything that make or signoff writes goes under `build/`, which is never committed.

CI runs `.ci/run`. The script installs what it uses, runs `make test`, then runs `signoff run signoff/ref_pmu.toml` whole, runs every bench of `ref_sensor` on its schematic with `signoff sim signoff/ref_sensor.toml op tc psrr startup line noise loop startup_sweep --schematic`, checks the sensor's resistor rows with `signoff run signoff/ref_sensor.toml --only drc,lvs`, and prints `signoff/pending`. It fails when any of the signoff commands fails, and `signoff sim` exits 1 on a missed row. The run's time is given under [CI time](#ci-time).

## Sign-off

`signoff` is a tool that the project needs on the machine. It is not a Python package. It judges DRC (with the kit's KLayout deck), LVS (Magic extraction and netgen), extraction, and every row of the locked specification over the corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, which CI prints.

The specification is locked. The files `signoff/*.limits.toml` and `specs/*.toml` are copies of the locked files and are never edited.

## Tools and packages

| Tool or package | Version seen on this machine | Where it comes from |
|---|---|---|
| Python | 3.11.7 (3.11 or later is needed) | the machine |
| numpy, scipy, jinja2, matplotlib, pytest | 2.4.6, 1.17.1, 3.1.6, 3.11.2, 9.2.0 (matplotlib draws the vref(T) pictures of `obeyspec curves`) | PyPI, installed into `.venv` by `make venv` |
| xschem | 3.4.7 | the machine |
| Magic | 8.3.629 | the machine |
| netgen | 1.5.321 | the machine |
| ngspice | 45 | the machine |
| KLayout | 0.30.8 (used by signoff for DRC) | the machine |
| klayout Python module | 0.30.12, in the Python that `PYTHON_EXE` names (used by `make gds` for the EXTBlock step and by `make pictures`) | the machine |
| rsvg-convert and ImageMagick | 2.60.0 and 7.1.1 (used by `make pictures` alone) | the Debian packages `librsvg2-bin` and `imagemagick` |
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
| `obeyspec array --side 5` | built | types out the array's schematic and symbol (`xschem/hbt_array/`) and its placement (`layout/hbt_array/placement.tcl`), with M = side squared. `--out` writes under another root |
| `obeyspec characterise npn13G2 --ic 1u --temps -40:125:15` | built | fits Vbe(T) and dVbe(T) of the device at the HBT corners and writes `tests/cases/npn13G2.toml` (see [The characterised device](#the-characterised-device)) |
| `obeyspec size ref --spec specs/pmu.toml --ratio 8` | built | sizes the reference named by the specification and prints its hand analysis. It exits 1 when a figure misses a binding row or a target derived from one, unless `--allow-miss` is given. A miss of a goal of the specification's `[stretch]` table (noise, area, or the start-up row where the specification puts it there) is listed as a stretch miss, recorded in the design file's `[misses]` table as `stretch`, and leaves the exit code 0: pmu misses only its area goal and exits 0. It writes `design/CELL.toml`, `xschem/CELL/CELL.sch` and `.sym`, `layout/CELL/params.tcl`, the resistor row cell's `xschem/CELL_res/CELL_res.sch` and `.sym` and `layout/CELL_res/params.tcl`, the benches `benches/CELL/*.sp`, and the `hbt_array` views at the chosen side (see [The sized reference](#the-sized-reference)) |
| `obeyspec verify ref_pmu --corners typ,slow,fast --mc 40 --seed 11` | built | builds what signoff reads for the cell (the netlists, the GDS where the cell is laid out, and `make extracted` where it names the project's extraction) and runs `signoff sim` on every bench of the cell (see [Benches](#benches)). signoff's output and exit code are the result |
| `python -m obeyspec.reduce CELL EXTRACTED SCHEMATIC OUT OHMS FARADS` | built | reduces signoff's rc extraction of a cell for the benches (see [The extracted netlist](#the-extracted-netlist)). `make extracted` runs it on `ref_pmu` |
| `python -m obeyspec.extraction_study` | built | runs every bench of `ref_pmu` at slow, 125 C, 3.0 V on the schematic, on signoff's rc extraction and on four reductions of it, each with ngspice's default solver and with KLU, and writes `build/study/extraction/values.csv` (a study, not a check) |
| `obeyspec curves ref_pmu` | built | runs vref(T) of the cell's schematic at every corner and the nominal supply in ngspice, computes the core model's vref at the same temperatures, and writes both to `doc/pictures/CELL_vref.png` and the table beside it (`.csv`). `make pictures` runs it for both references |
| `obeyspec balancing ref_pmu ref_sensor` | built | runs the box TC of each cell's schematic at every corner with no balancing devices, the drawn count and the count that balances Q2's extra devices in full, beside the model's, into `doc/leakage_balancing.md`. `make study-balancing` runs it |
| `make startup-bench`, `make startup-table` | built | write the startup bench's figures of the last `signoff sim` runs of both cells on their schematics into `tests/cases/startup_bench.toml`, and print the table of the start-up estimate against them (see [The start-up estimate](#the-start-up-estimate)) |
| `make rule-lub` | built | measures LU.b on `hbt_array` and `ref_pmu`, every part of an N+ area outside a well within 20 um of a substrate tie, and fails on a part beyond that (see [The latch-up reach](#the-latch-up-reach)) |
| `obeyspec size bias` | not built yet | says so, writes nothing and exits non-zero |

Every file that `obeyspec array` or `obeyspec characterise` writes begins with a line that names the command that made it. Edit the templates in `src/obeyspec/templates/` and run the command again rather than editing its output.

## The cell hbt_array

The array is a 3 x 3 grid of units, and every unit is 5 x 5 npn13G2 devices (M = 25). Q1 is the centre unit and Q2 is the eight units around it (200 devices), so both share one centroid. A ring of 64 dummy devices, with collector, base and emitter on `vss`, surrounds the grid, and a closed ptap guard ring surrounds the dummies. That makes 17 x 17 device sites and 289 devices in all. The dummies are drawn in the layout only. LVS drops devices whose terminals are all on one net, and in the schematic their zero-bias devices gave the HBT model NaN on the first Newton step of the reference's operating points.

The kit's `npn13G2` cell is placed at a pitch of 5.8 x 6.21 um instead of its 6.7 x 7.11 um outline. At this pitch the substrate ring of each device lies on its neighbour's, and the shared rings carry contacts and a Metal1 grid to `vss`.

| Port | Connects |
|---|---|
| `va` | collector and base of Q1 |
| `vq2` | collector and base of Q2 |
| `vss` | emitters, dummies, guard ring and substrate |

The side of a unit is a parameter of the generator and of the layout script, because `obeyspec size ref` will choose it. In a scratch copy of this repository on 2026-12-25, `obeyspec array` with sides 1, 3 and 4, followed by `make netlists gds` and `signoff run signoff/ref_pmu.toml --only drc,lvs`, passed DRC and LVS at each side.

The emitters of each column run on Metal2 to the guard ring. Each collector is strapped to its base on Metal1. Q1 and Q2 are gathered on Metal3 row lines and Metal4 verticals, and the ports `va` and `vq2` are labelled on Metal4 above the guard ring. `vss` is labelled on the guard ring's Metal1.

## The resistor rows

Every resistor of a reference lies in one cell, `ref_pmu_res` or `ref_sensor_res`, which `size ref` writes with the reference. It holds two rows of rppd segments, one segment a row entry:

- The core row holds R1, R2a, R2b and R3 in common centroid, mirrored about the row's centre, with a dummy at each end.
- The mirror row holds a dummy, the five degeneration resistors of the mirror (the diode's, branches A, B and C, and the tail's) interleaved in common centroid, a dummy, Rc and a dummy. Rc need not match the others, so it only shares the row.

Resistors that must match share a row. `size ref` prints the offset of each resistor's centroid from the centre of its part of the row and lists any offset above one segment as a miss. `tests/test_resistor_row.py` holds the check, and a row with one resistor moved to the end of its part fails it for every resistor of both cells. A single segment moved to the end shifts a long resistor's centroid by less than one segment, which the check lets pass (listed misses in the same file).

A resistor's segments join in series in the order of the row. Its ends are the ports `NAME_a` (first segment) and `NAME_b` (last segment).

| Port | Connects |
|---|---|
| `r1_a`, `r1_b` | R1, from `vb` to `vq2` in the reference |
| `r2a_a`, `r2a_b` and `r2b_a`, `r2b_b` | R2a from `va` and R2b from `vb`, each to `vss` |
| `r3_a`, `r3_b` | R3, from `vref` to `vss` |
| `rsd_a` to `rst_b` | the degeneration resistors, from `vdd` to the sources of MPD, MPA, MPB, MPC and MPT |
| `rc_a`, `rc_b` | Rc, from `vo1` to Cc |
| `vss` | the substrate ring, every dummy and the rppd body terminal |

The schematic holds each segment as its own rppd, as the flat schematic did, and Rc as one rppd of its whole length. The dummies are drawn in the layout only, where both their ends sit on `vss`.

`layout/res_row/res_row.tcl` draws either cell from its `layout/CELL_res/params.tcl`. Every segment comes from Magic's own SG13G2 rppd generator with `bar 0`, at a pitch of 1.48 um (the generator's poly space). The two rows are joined into one serpentine path and folded into lines of equal length, and the script takes the number of lines whose width over height comes nearest that of `hbt_array` (0.934). Each joint is a Metal2 strap on a track beside the line, one track a resistor on each side, and a joint into the next line runs out to the end of the line and up a Metal3 vertical there. Both ends of every dummy go to a `vss` track in each channel, and a ptap ring on `vss` surrounds the cell. The ports leave at the left or right ring and are labelled on Metal2 over it (`vss` on the ring's Metal1). Magic writes rppd without EXTBlock (111/0), so `layout/res_row/extblock.py` adds it over every rppd body after streaming and fills the gaps under 0.31 um between neighbouring segments, which the kit's deck would otherwise report. `tests/test_res_row_layout.py` runs both steps on bad inputs and on small cells.

`signoff run signoff/ref_pmu.toml --only drc,lvs` passed on 2026-12-26 for `ref_pmu_res`, in 8 s. The cell is 134.6 x 136.5 um in 7 lines (18,370 um2, aspect 0.986). `ref_sensor_res`, whose segments are 87.06 um long, folds into 2 lines (161.5 x 196.0 um, 31,658 um2). CI checks it with `signoff run signoff/ref_sensor.toml --only drc,lvs`, which passed on 2026-12-26, since the rest of the sensor is judged on its schematic.

![ref_pmu_res layout](doc/pictures/ref_pmu_res_layout.png)

## The reference's layout

`layout/ref/ref.tcl` draws the top cell of either reference from its `layout/CELL/params.tcl`, which `size ref` writes (`REF_PARAMS` names the file). `make gds` runs it for `ref_pmu` after the array and the resistor row, which it reads from their streamed GDS and places as subcells. The balancing devices are npn13G2 of 10 emitters, which the kit's `sg13g2_pr.gds` does not hold, so `layout/ref/npn_cell.py` first writes that device from the kit's KLayout PCell into `build/gds/npn13G2_nx10.gds`, and the script reads it after `gds readonly true` as it reads the kit's own npn13G2 for Q3. The top cell holds no rppd, so it needs no EXTBlock step of its own; the resistor row's GDS already carries it.

Every MOS finger is one instance of Magic's SG13G2 generator, and LVS merges the parallel fingers of a device again. The devices stand in rows above the core:

| Row | Groups |
|---|---|
| core | `hbt_array`, the resistor row cell, and the balancing devices and Q3 in strips of shared substrate rings right of them |
| capacitors | Cc and the tail filter's MIM, with nothing under them |
| NMOS | the load MN3 and MN4 in common centroid (dummy, 3, 4, 4, 3, dummy) with the fingers on end and a ptap bar between neighbours, then the second stage, Q3's cascode, the sense devices, the starter, the kick and the filter's clamp, each group in a closed ptap ring on `vss` |
| PMOS | the input pair in common centroid (dummy, then 1 2 2 1 twice, dummy) in its n-well on `tail`, and each cascode in its own n-well on its source |
| PMOS on `vdd` | the mirror units interdigitated with a dummy at each end (X A B C D T C B A X for pmu), then the tail filter's PMOS and the two PTAT diodes |
| PMOS on `vdd` | the pull-up |

Each n-well holds one bulk net inside its own ntap ring. A finger whose length exceeds its width stands on end, so that the load's 56 um fingers do not stretch the row. The pair's 80 um is split into four fingers of 20 um a side, so that every part of a finger lies within 20 um of the well's ring (LU.a). A standing load finger is 56.7 um tall, so its ring alone would leave the middle of the finger 29.9 um from a substrate tie, beyond the 20 um of LU.b. Where an NMOS group's fingers stand that tall, the script draws a ptap bar on `vss` in every gap between them, 1.5 um from each finger as the ring is, and widens those gaps from 1.5 to 3.9 um. Every N+ area of `ref_pmu` then lies within 6.89 um of a tie. That part is the middle of the thin lying fingers in the second group, whose ring stands 6.89 um from its centre line because of MN5's standing finger (half of 10.68 um of diffusion, the outline's 0.05 um and the gap of 1.5 um). Cc of pmu (76 um square) passes the largest MIM of the kit's deck (MIM.g, 5625 um2), so it is drawn as two rows of 76 x 38 um, which LVS adds up to the schematic's one device; the sensor's 64 um square is one device. Every pin is taken up on Metal3 to its net's Metal4 track in the channel above its row, and a net's tracks are joined by a Metal5 line in the bus left of the cell, on which the net is labelled. The five ports are labelled there too.

![ref_pmu layout](doc/pictures/ref_pmu_layout.png)

The script prints each device that it draws with its fingers added up, and `tests/test_ref_layout.py` holds that list equal to the schematic's netlist for both cells, and refuses a `params.tcl` with a missing or garbled entry.

### The latch-up reach

`make rule-lub` runs `layout/rule_lub.py` on `hbt_array` and `ref_pmu` with KLayout's Python. It grows every substrate tie (P+ Activ outside an n-well and a PWell block) by 20 um, with a 256-sided circle about each corner, and reports every part of an N+ Activ area outside a well that the grown ties leave uncovered, with the greatest distance of any part from its nearest tie. It fails on such a part, and on a layout that it cannot read, a missing cell, or a cell with no N+ area to measure. The resistor rows hold no N+ area, so the check runs on `ref_pmu`, which places them. The kit's deck, which signoff runs, flags an N+ area only where no part of it lies within 20 um of a tie, so a tall finger whose ends are near its ring passes there however far its middle lies.

`tests/test_rule_lub.py` holds the check on small layouts, with an area just inside and just past the reach along an axis, off a corner and in the middle of a ring of ties, the farthest of two areas and the nearest of two ties in both orders, ties in a well, in a PWell block and in a placed subcell, and a missing, truncated or empty layout and a missing cell. `tests/test_ref_layout.py` runs it on both references as the script draws them (farthest part 6.89 um for both) and on the array (2.10 um). It also draws `ref_pmu` from a copy of the script with `tests/faults/lub_no_bars.patch` applied, a deliberate test bug that leaves the bars out, and the check then names the four middle fingers of the load. Their farthest part lies 29.89 um from a tie, as half the finger's 56.68 um of diffusion, the outline's 0.05 um and the 1.5 um gap to the ring add up to by hand, and the test holds the two equal.

`ref_pmu` is 529.3 x 417.2 um with the bus left of the rows (signoff's area 220,820 um2) and `ref_sensor` 1329.3 x 484.5 um (643,970 um2, the bounds of the GDS that `tests/test_ref_layout.py` draws), against the stretch row's 20,000 um2. The pull-up, 0.3 x 477 um for pmu and 0.3 x 1277 um for the sensor, sets the width, because a MOS device cannot be folded and LVS does not merge a series stack.

`signoff/ref_pmu.toml` gives `ref_pmu` its layout, and `signoff run` judges DRC, LVS and extraction of the top cell beside the array and the resistor row. On 2026-12-27 (`signoff run signoff/ref_pmu.toml --only drc,lvs,pex` on commit 2ddec0c) DRC passed, LVS matched 428 devices and the five ports, and the extraction held 4804 fF of wiring, in 24 s for the three cells. Before the layout went into the configuration, the benches' decks were run by hand on signoff's rc and c netlists of each stage of the drawing, one run each, in a scratch project on 2026-12-27. These figures show what each change of the drawing moved (slow, 125 C, 3.0 V unless named):

| Bench | Schematic | rc, first drawing | rc, core nets wide, the pair's inputs sensed | rc, and classes shielded | c, first drawing | c, classes shielded |
|---|---|---|---|---|---|---|
| vref at typ, 27 C, 3.3 V (op) | 0.59955 V | 0.59772 V | 0.59863 V | 0.59860 V | not run | not run |
| box TC (tc) | 16.37 ppm/C | 8.41 ppm/C | 14.59 ppm/C | 14.61 ppm/C | 16.42 ppm/C | not run |
| box TC at typ, 3.3 V (tc) | 8.89 ppm/C | 15.07 ppm/C | 10.04 ppm/C | 10.03 ppm/C | not run | not run |
| PSRR at 1 kHz (psrr) | 77.4 dB | 64.2 dB | 64.1 dB | 72.15 dB (see below) | 64.1 dB | 72.1 dB |
| settle time, held, 1 us ramp (startup) | 44.2 us | 51.5 us | not run | 48.3 us | 51.4 us | not run |
| line regulation (line) | 0.0070 mV/V | 0.0069 mV/V | not run | 0.0068 mV/V | 0.0070 mV/V | not run |
| noise (noise) | 27.80 uVrms | 27.68 uVrms | not run | no figure (see below) | 27.76 uVrms | not run |

On the first drawing two shifts were larger than a hand estimate of the wiring explained. The box TC moved with the wiring's resistance alone: the core's tracks in series with R1 (42.3 kohm) were of the order of 100 ohm, and 0.4 % of R2/R1 moves the box TC by about 5 ppm/C. Setting the wiring resistance of single nets to nothing in a copy of the netlist took the slow box TC from 8.4 to 12.2 ppm/C for `vq2` and to 9.9 for `vb`, and of `va`, `vb`, `vq2`, `vref` and `vss` together to 15.2. The script now draws those nets' tracks 1 um wide and their risers and buses wider, and the pair's gates sense `va` and `vb` on tracks of their own that meet them only at the resistor row's ports, so that no branch current flows in the sense. That brought the box TC within 1.8 ppm/C of the schematic and vref within 0.9 mV.

PSRR loses 13 dB with capacitance alone, and the loss is spread over many couplings. With every coupling capacitor removed from a copy of the c netlist PSRR read 77.9 dB, and with only those to `vss` kept 75.7 dB. Removing one pair of nets at a time recovered at most 2.6 dB (`vbc` to `vo1`, the second stage's drain to its gate), then 1.8 dB (`sd` to `vc`) and 1.0 dB (`vbt` to `vc`); the other 33 pairs of the largest couplings gave 0.4 dB or less each. The tracks of the channels and the bus lines ran side by side for hundreds of microns in the order of the net list. The script now keeps the nets in four classes (`vss`, the nets that follow the supply, the core's nets and the amplifier's high-impedance nodes) and runs a `vss` shield between classes in every channel and in the bus, which brought PSRR after c extraction to 72.1 dB. The row is 45 dB.

### The extracted netlist

signoff's rc extraction of the top cell serves the cell, but its netlist is slow to simulate. It holds 1943 wiring resistors and 2800 coupling capacitors between 1738 pairs of nets (4804 fF of wiring in all), and ngspice's default solver fills its matrix in: one start-up run at slow, held, 1 us ramp, 125 C, 3.0 V took 114 s against 22 s on the schematic (the study below). It also keeps the array's 64 dummy devices, with every terminal on `vss`, and drops the `selft=0` that the schematic gives the balancing devices, and both give the HBT model NaN on the first Newton step of an operating point (see [The collector's leakage, T0 and the balancing devices](#the-collectors-leakage-t0-and-the-balancing-devices)), so the op bench took 12 s against 4 s. signoff's extraction itself takes about 6 minutes of one core (376 s on 2026-12-27).

`make extracted` therefore runs `signoff extract signoff/ref_pmu_rc.toml ref_pmu`, which writes signoff's rc netlist to `build/extracted/ref_pmu.spice`, and `python -m obeyspec.reduce` thins it into `build/extracted/ref_pmu_reduced.spice`, which `signoff/ref_pmu.toml` names with `extracted`. signoff's `pex` check holds that netlist to the schematic and to at least half of Magic's capacitance. The reduction follows four rules:

- Every wiring resistor below 10 ohm (`EXTRACT_OHMS`) is shorted, and the joined pieces take the net's own name where one of them bears it. That removes 199 resistors.
- The coupling capacitors between two nets are lumped to `vss` at both ends where they add up to less than 0.1 fF (`EXTRACT_FARADS`). That moves 1570 capacitors, which hold 31 fF between them, and keeps 1214 couplings.
- A device with every pin on one net is dropped, as LVS drops it: the array's 64 dummies, six dummy segments of the resistor row and six end dummies of the MOS rows.
- A device takes `selft` from the schematic's devices of its model on the same nets, which gives the 15 balancing devices their `selft=0` again. Devices of one model on the same nets that differ in it stop the command.

The thresholds come from a study (`python -m obeyspec.extraction_study`, run on 2026-12-27 on commit 2ddec0c with six runs at a time on 8 cores) that ran every bench at slow, 125 C, 3.0 V (the start-up held, with a 1 us ramp) on the schematic, on signoff's rc netlist as it stands, and on four reductions of it:

| Bench | Schematic | signoff's rc | no resistor shorted, nothing lumped | 10 ohm, 0.1 fF (used) | 10 ohm, 1 fF | 100 ohm, 0.1 fF |
|---|---|---|---|---|---|---|
| vref (op) | 0.60314 V | 0.60218 V | 0.60218 V | 0.60218 V | 0.60218 V | 0.60344 V |
| supply current (op) | 11.199 uA | 11.143 uA | 11.143 uA | 11.143 uA | 11.143 uA | 11.197 uA |
| box TC (tc) | 16.369 ppm/C | 14.612 ppm/C | 14.612 ppm/C | 14.618 ppm/C | 14.618 ppm/C | 16.512 ppm/C |
| PSRR at 1 kHz (psrr) | 77.433 dB | 72.153 dB | 72.153 dB | 72.163 dB | 73.962 dB | 72.117 dB |
| settle time (startup) | 44.205 us | 48.264 us | 48.264 us | 48.293 us | 48.024 us | 48.248 us |
| line regulation (line) | 0.006959 mV/V | 0.006890 mV/V | 0.006832 mV/V | 0.006942 mV/V | 0.006942 mV/V | 0.007099 mV/V |
| noise (noise) | 27.803 uVrms | 27.707 uVrms | 27.707 uVrms | 27.707 uVrms | 27.707 uVrms | 27.761 uVrms |
| loop gain, margin (loop) | 38.675 dB, 77.64 degrees | 38.420 dB, 74.92 degrees | 38.420 dB, 74.92 degrees | 38.420 dB, 74.92 degrees | 38.419 dB, 74.84 degrees | 38.442 dB, 74.92 degrees |
| crossings, drive (startup_sweep) | 1, 2.3874 V | 1, 2.3869 V | 1, 2.3869 V | 1, 2.3869 V | 1, 2.3869 V | 1, 2.3870 V |
| start-up run, default solver | 22 s | 114 s | 95 s | 41 s | 35 s | 25 s |
| start-up run, KLU for the transient | 15 s | 45 s | 39 s | 28 s | 21 s | 18 s |

The times are each run's own, from its folder, with other runs on the machine's other cores, so they compare only roughly. Shorting the resistors below 100 ohm gave back the box TC's shift of 1.9 ppm/C, because the core's tracks in series with R1 lie in that range (see above). Lumping the couplings of net pairs below 1 fF raised PSRR by 1.8 dB, since PSRR gathers many small couplings, while lumping those below 0.1 fF moved it by 0.01 dB. A first form of the rule lumped each capacitor below the threshold on its own, and read 73.50 dB at 1 fF and 73.59 dB at 0.3 fF. With 10 ohm and 0.1 fF every figure lies within 0.01 dB, 0.03 us, 0.006 ppm/C and 1 % of the line figure of signoff's netlist, and a start-up run takes about twice the schematic's time. `tests/test_reduce.py` holds the rules on small netlists (a resistor and a pair of nets just either side of each threshold, two couplings of one pair that pass the threshold only together, and garbled or missing input), and `tests/test_extracted.py` runs the loop command on signoff's rc netlist of the build and on its reduced copy, and the sweep command on the rc netlist, and checks that the reduced netlist keeps the nets that the benches probe. At slow, 125 C, 3.0 V both netlists read 38.42 dB and 74.1 degrees against 38.68 dB and 77.6 degrees on the schematic, and the sweep finds one equilibrium with `vbc` in 12 pieces (`pytest tests/test_extracted.py` on 2026-12-29). The loop on the rc netlist as Magic writes it is a listed miss. That netlist keeps the array's dummies, each an npn13g2 with all four pins on `vss`, and ngspice warns of a singular matrix at their inner nodes on its way to each operating point; in the CI run of 4948d9b it found no operating point there ("Transient op failed, timestep too small"). On this machine the same run converges, also with the netlist's lines in other orders and with each net's pieces numbered otherwise, so the cause of that failure is not known. The reduced netlist, which signoff's benches run, drops the dummies and gives no such warning.

The same study ran every bench with KLU from the start of its control block. op, tc, the start-up transient and the sweep read the same figures with either solver wherever both converged. KLU failed the operating point after the walk ("Transient op failed, timestep too small") in the psrr, noise and loop benches on the schematic and on most reductions, and in the op and tc benches on signoff's netlist as it stands, and ngspice runs no noise analysis with KLU. signoff voids a run on any ngspice error, so a deck cannot fall back to the other solver within one run. The start-up deck therefore walks and finds its operating point with the default solver and sets `option klu` just before the transient. Over the 48 runs and 40 samples of the start-up rows on pmu's schematic that form read every settle time within 0.3 ns of the CI run of 61325fe with the default solver (`signoff sim ... startup` on 2026-12-27), and it cut a start-up run on the reduced netlist from 41 to 28 s. The other benches keep the default solver, whose runs cost the same on the reduced netlist as on the schematic or a little more.


signoff's rc extraction does not name a net's pieces the same way twice. Two extractions of the same GDS on 2026-12-27 (the clean clone of commit 9143cac and the CI run of commit f39e88f) differed in 77 lines of `build/extracted/ref_pmu.spice`, each a device whose pin lay on another piece number of the same net (`d1__label15xt1` against `d1__label15xt0`). The netlists are the same circuit, but the default solver orders its matrix from them, and with the second one the `startup_sweep` run at slow, 125 C, 3.6 V sat in dynamic gmin stepping at the sweep's first point for 20 minutes (1187 s, against 16 s with the first netlist), which pushed that CI run to 79 minutes. With KLU the same deck on the same netlist swept in 3 s. The sweep deck therefore solves with KLU, and where KLU fails the first point, as it did in 2 of the 40 mismatch samples of each cell (`Transient op failed`), the sweep command runs the deck again with the default solver from the same start, in a deck and log of its own, and says so in its output. Over the 58 sweep runs of each cell (pmu on that CI run's extraction, the sensor on its schematic) every crossing count and every drive figure read the same as with the default solver in that CI run, to all six printed digits; four runs took the fallback, and the runs took 232 and 228 s against 1728 and 359 s. The reduction keeps the extraction's names, so its output varies in the same way; a canonical naming of the pieces has not been written.

### Figures after extraction

`signoff run signoff/ref_pmu.toml` judges every row of `ref_pmu` on the reduced netlist. The table sets its figures (`make signoff` on 2026-12-28 on 8 cores, on the layout with the ptap bars between the load's fingers) beside those of the same design on the schematic (`signoff sim signoff/ref_pmu.toml BENCH --schematic` on the same day, the same decks). Each worst figure lies at the same condition on both netlists, except where named.

| Row | Limit | Schematic, worst | After extraction, worst | Where |
|---|---|---|---|---|
| dvbe (the array alone) | 5 % or less | 4.7915 % | 4.7915 % | slow, 125 C |
| tc | 100 ppm/C or less | 16.61 ppm/C | 18.26 ppm/C | fast, 3.0 V |
| spread | sigma/mean 1 % or less | 0.650 % | 0.940 % | typ, 125 C, 3.6 V, 40 samples |
| supply_current | 15 uA or less | 13.54 uA | 13.46 uA | fast, 125 C, 3.6 V |
| psrr | 45 dB or more | 77.55 dB | 71.77 dB | slow, 125 C, 3.0 V |
| startup | 100 us or less | 44.54 us | 48.95 us | slow, held, 1 us ramp, 125 C, 3.0 V |
| startup_mc | 100 us or less | 26.46 us | 30.05 us | typ, held, 1 us ramp, -40 C, 3.0 V, sample 24 on the schematic, 21 after extraction |
| startup_cycle | 100 us or less | 42.50 us | 46.89 us | slow, 125 C, 3.0 V |
| vref (stretch) | none | 0.59955 V | 0.59861 V | typ, 27 C, 3.3 V |
| noise (stretch) | 20 uVrms or less | 23.84 uVrms | 23.76 uVrms | slow, 27 C, 3.3 V |
| area (stretch) | 20,000 um2 or less | none | 220,821 um2 | |
| loop_gain (own, stretch) | 20 dB or more | 38.68 dB | 38.42 dB | slow, 125 C, 3.0 V |
| loop_margin (own, stretch) | 45 degrees or more | 60.99 degrees | 57.63 degrees | fast, -40 C, 3.0 V |
| crossings (own, stretch) | exactly 1 | 1 at 18 conditions | 1 at 18 conditions | |
| crossings_mc (own, stretch) | exactly 1 | 1 in 40 samples | 1 in 40 samples | typ, 125 C, 3.0 V |

Every locked row holds after extraction and gates. The TC and PSRR shifts are those explained above (the wiring's resistance in series with R1, and the couplings into the amplifier's high-impedance nodes). The clamp's track to `vbt` runs beside `vbc` in the channel above the NMOS row, which adds 14 fF between the two (31 fF to `vbt` in all, about 3 % of the filter's MIM), and PSRR after extraction reads 0.4 dB and the loop's margin 0.5 degrees lower than on the layout without the clamp. Both nets lie on the tail's path into PSRR. How the 0.4 dB splits between this coupling and the layout's other changes was not run.

The ptap bars between the load's fingers, and the 12 um that they add to the NMOS row and its channel, add 25 fF of wiring (signoff's rc extraction of this layout against that of commit 38b97cc, before the bars, both on 2026-12-28). Of that, 12.4 fF lies on `d1`, which the diode MN3 holds at a low impedance, and 2.3 to 2.5 fF each on `vo1`, `vbc`, `vbt` and `ng`, where `vo1` already sees Cc's 8.66 pF behind Rc. Against the layout before the bars (71.79 dB, 57.70 degrees and 48.76 us in a `signoff run` of the same day), PSRR moved by 0.02 dB, the loop's margin by 0.07 degrees and the worst start-up by 0.19 us, as small as those few femtofarads suggest.

The spread row's 40 samples move with the draw, not with the design. ngspice draws each device's mismatch in the netlist's order, so a device more in the layout, or the same devices in another order, gives every sample another draw. The extractions of this layout and of the one before the bars list the same 455 devices in different orders. 200 samples at typ, 125 C, 3.0 V after extraction (`signoff sim ... op --samples 200`, 2026-12-28) give 0.751 % on this layout, 0.795 % on the layout before the bars and 0.776 % on the layout before the clamp, whose 40 samples gave 0.940 %, 0.965 % and 0.722 %. A sigma from 40 samples spreads by about 11 % and one from 200 by about 5 %, so 0.940 % lies about two of the former above the true figure.

Over the 48 runs of the startup row the start-up is 0 to 4.9 us slower after extraction, and the startup_cycle row's worst is 4.4 us slower. The start-up node `ng`, the gate of the starter and the kick, carries 93 fF of wiring after extraction against about 17 fF of gate on the schematic. With the starter at the branch current where it is strongest (see [The start-up's ceiling and floor](#the-start-ups-ceiling-and-floor)) the loop catches the core at every condition of the startup, startup_mc and startup_cycle rows.

The corners set the process of the MOS devices, the passives and the HBT together. At one crossing of those ranges, ff MOS with wcs resistors, capacitors and HBT at -40 C, 3.6 V, the extracted reference starts after a 1 us ramp in 20.8 us without the hold and 20.9 us with it, and after a power cycle in 21.5 us (signoff's decks of the fast corner from the `make signoff` run tabled above, with the passives' and the HBT's sections set to wcs, run by hand on 2026-12-28). The other crossings are not run yet.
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

The 40 nA line is the `dvbe` bench's 1 uA into 25 devices. On the schematic it gives the same figures as the `dvbe` row after extraction at typ (2.350 % and 4.780 %). At 125 C the error climbs fast below 40 nA a device, so the limit of 5 % holds only while the current density stays near that of the bench or above it. When `obeyspec size ref` chooses M and the branch current, it must keep the Q1 device current at about 40 nA or more, or fit the dVbe ideality at the real density (`obeyspec characterise --devices`).

## The sized reference

`obeyspec size ref --spec SPEC --ratio 8` reads a specification and the characterised device (`tests/cases/npn13G2.toml`, or `--device-data`) and sizes the reference that the specification names. Nothing special to one chip is coded in the tool. Every target of the sizing is a share of a row of the specification, and the tool prints them first:

| Target | Share | pmu | sensor |
|---|---|---|---|
| supply current at fast, at the row's vdd and temperature | 90 % of `rows.supply_current_ua.max` | 13.5 uA | 5.4 uA |
| block spread at the hottest temperature, sigma/mean | 0.85 of `rows.spread_3sigma_pct.max` / 3, since a 40-sample sigma itself spreads by about 11 % | 0.850 % | 0.850 % |
| array, offset and each mirror pair | 0.82, 0.35 and 0.176 of the block's | 0.697, 0.297 and 0.150 % | the same |

The loop gain's targets are derived after the sizing, from the supply's path to vref (see [Supply rejection and the loop-gain target](#supply-rejection-and-the-loop-gain-target)).

The sizing runs in steps, each a function that you can find by its name in `src/obeyspec/reference.py`, `amplifier.py` and `startup.py`:

1. The side of a unit (M = side squared) is the least whose array spread at the hottest temperature meets its target (`choose_side`).
2. The budget (`budget`) solves I_P, the Q1 current at typ and the nominal temperature, so that the supply current predicted at the fast corner, at the row's own vdd and temperature, equals the target. The supply is counted branch by branch: branches A, B and C, the mirror's diode (the second stage's load), the tail, the Q3 copy, the sense copy of it and the start-up pull-up. R2/R1 for the least box TC moves a little with the current, so the two are solved together. A row that cannot hold the circuit at the lowest density that the device is characterised for (4 nA a device) is refused, naming `rows.supply_current_ua.max`.
3. Where the Q1 device current at the hottest temperature falls below 40 nA, the 1 uA fit no longer holds (see [The error against current density](#the-error-against-current-density)). The tool then weighs a smaller M at the characterised density against the device law fitted at the in-circuit current (`density`, which runs the characterisation deck at that current into `build/size_ref/PID/CELL/characterise/`, where PID is the process's, so that two sizings at once never share a folder), and the array spread at the hottest temperature decides. It prints both options and the choice.
4. The core resistors are quantised onto one rppd segment 1 um wide (`quantise`), and the core is checked against the specification's vref. The segments are placed in a row in common centroid, mirrored about the row's centre, and the mirror's degeneration resistors in a second row (`arrange_rows`, see [The resistor rows](#the-resistor-rows)). A vref at or above the core's bandgap voltage (Vbe1 + (R2/R1) dVbe, about 1.04 V) is refused, naming `vref`.
5. The mirror (`size_mirror`) degenerates every unit by 0.3 V and runs its gate at 4.5 uA a square. Its gate length is the shortest that meets the pair's matching target at the hottest temperature.
6. The amplifier's devices follow their currents at fixed inversion levels (`amplifier.loads`, `amplifier.second_size`), and the load's length is the shortest that meets the offset target. The pair keeps a fixed area, set by offset and flicker noise.
7. The start-up (`startup.size`) sizes the sense devices from the Q3 copy and the pull-up so that its threshold is a fifth of the sensed copy at typ and 27 C. The starter (`startup.starter`) is sized after the devices are probed, so that fully on (the supply's top on its gate, 0.6 V across it) it carries the branch current where it is strongest against it, over every corner and temperature, and never more (see [The start-up's ceiling and floor](#the-start-ups-ceiling-and-floor)). A starter that would be shorter than 2 um is widened instead, since its current scales with 1/L only while it is long.
8. The compensation (`amplifier.compensate`) chooses Cc and Rc for the most loop gain at the PSRR row's frequency that keeps the model's margin 22 degrees above 45 degrees at every corner, and the kick (`startup.kick`) is sized from Cc.
9. The tail and the second stage need not carry full copies of the branch current. The tool sizes the cell with each of the copies 1/2 and 1 in the tail and in the second stage, and draws the one with the most loop gain among those that keep the margin (`choose_copies`). Copies of half the current are half as wide over a resistor of twice the segments.
10. The drawn design's supply rejection and loop-gain targets (`supply_rejection`, `loop_target`), described below.
11. The start-up estimate at every condition of the start-up row (`estimate_startup`, `startup.settle`) and the sizing for that row (`size_for_startup`), described under [The start-up estimate](#the-start-up-estimate).

Every temperature that the sizing names comes from the specification: the nominal temperature at which I_P, vref and the device sizes are set, and the span of the box TC (`tc_temps`, every 5 C from `temperature.min` to `temperature.max`).

Every device whose size depends on its current is sized from that current at typ and the nominal temperature. The sizes that do not follow a current are named in the `[fixed]` table of the design file with their reasons: the pair's area, the tail filter's MIM and its clamp, the three Q3 devices, the segment width and the degeneration drop.

Sizing one specification changes no file of another. The array is one cell that both references share, and both choose side 5, so its views are the same for both. Where a design would need another side while a second design uses the array on disk, `size ref` refuses before it writes anything and names that design. `src/obeyspec/views.py` writes the design file, the schematics and symbols of the cell and its resistor row, their layout parameters and, through `benches.py`, the bench decks.

### The schematic

`size ref` draws `xschem/CELL/CELL.sch` as a circuit with 29 instances: the mirror row and its cascodes on top, the core with the `hbt_array` symbol below them, the amplifier and the tail filter to the right, then the PTAT copy and the start-up, and the resistor row cell as one symbol. A text block gives the key sizes and currents from the design file. `tests/test_top_schematic.py` renders the flat schematic of before from the same design, netlists both with xschem, flattens them and holds the device lists equal (each device's type, size and nets, with every series chain of resistor segments taken as one), for both cells.

![ref_pmu schematic](doc/pictures/ref_pmu_schematic.png)

### pmu and sensor side by side

The figures below come from `design/ref_pmu.toml` and `design/ref_sensor.toml`, written by `make generate` on 2026-12-28.

| Quantity | ref_pmu | ref_sensor |
|---|---|---|
| supply row | 15 uA at 3.6 V, 125 C | 6 uA at 3.6 V, 125 C |
| I_P at typ, 27 C | 1302 nA | 486 nA |
| branch current at typ, 27 C | 2.99 uA | 1.05 uA |
| copies in the tail and the second stage | 1/2 and 1/2 | 1/2 and 1 |
| Q1 device current at 125 C | 69.2 nA, the 1 uA fit kept | 26.0 nA, the device law fitted at 19 nA a device (a smaller M of 9 would give an array spread of 1.07 %) |
| M | 25 | 25 |
| R1, R2a and R2b, R3 | 4, 33 and 19 segments of 40.62 um (10568 ohm) | 4, 35 and 20 segments of 109.19 um (28290 ohm) |
| R2/R1 for the least worst-corner box TC (drawn), and for typ alone | 8.241 (8.250), 8.267 | 8.730 (8.750), 8.756 |
| balancing devices on `va`, 10 emitters each | 15 | 25 |
| vref at typ, 3.3 V, 27 C, predicted | 0.59960 V | 0.59580 V |
| box TC predicted at typ, slow, fast | 8.2, 19.1, 15.9 ppm/C | 7.1, 23.2, 13.3 ppm/C |
| mirror unit, degeneration | 6.64/10 um, 10 segments | 3.28/14 um, 10 segments |
| cascode | 13.27/1 um | 4.68/1 um |
| pair, load | 80/14 um, 18.58/56 um | 80/14 um, 6.55/56 um |
| second stage MN5 | 6.64/10 um | 4.68/10 um |
| Q3 cascode, PTAT diode | 2.6/2 um, 0.3/46.07 um | 0.97/2 um, 0.3/123.37 um |
| sense diode, pull-up, starter | 0.65/5, 0.3/477, 0.3/23.86 um | 0.3/6.17, 0.3/1277, 0.3/67.68 um |
| tail filter's PMOS, MIM and clamp | 0.3/37.67 um, 26 um square, 0.3/1 um | 0.3/106.84 um, 26 um square, 0.3/1 um |
| Cc, Rc | 8.66 pF (76 um square), 15 segments | 6.14 pF (64 um square), 9 segments |
| predicted supply at fast, 3.6 V, 125 C | 13.46 uA | 5.33 uA |
| spread budget at 125 C | 0.735 % | 0.794 % |
| start-up estimate at its worst condition, slow, held, 1 us ramp, 125 C, 3.0 V | 38.5 us | 68.9 us |
| area before routing | 40,696 um2 (2,091 of it the balancing devices) | 61,901 um2 (3,485) |

vref of the sensor lies 0.7 % below its specification's 0.6 V, and its worst-corner box TC is 23.2 ppm/C predicted against 19.4 before rounding. Both come from the segments: every core resistor is a whole number of one segment, R3 is about five times R1, and R1 takes 4 to 16 segments, so R3/R1 moves in steps of a twentieth or finer and `quantise` takes the count with the least of the two ratio errors (R2/R1 0.23 % high and R3/R1 0.70 % low for the sensor). The specification has no row on vref's value, and the trim DAC of the next release serves it. The sensor's TC row is 100 ppm/C.

The predictions were held against ngspice on the generated schematics by the tests of `make test` on 2026-12-26:

| Quantity | Tool | Schematic in ngspice | Test |
|---|---|---|---|
| R2/R1 for the least box TC at typ, pmu | 8.267 (8.241 chosen for the worst corner, 33/4 = 8.250 drawn) | 8.273 | `test_the_tool_ratio_lies_within_2_percent_of_the_simulated_best` |
| vref at typ, 3.3 V, 27 C, pmu | 0.59960 V | 0.59955 V | `test_vref_at_27_c_lies_within_1_percent_of_the_prediction` |
| vref at -40, 0, 27, 60, 100, 125 C, pmu | the design's `[curves]` table | within 0.032 % at typ, 0.049 % at slow and 0.016 % at fast | `test_the_predicted_vref_lies_within_a_tenth_of_a_percent_at_typ` and `..._at_the_corners` |
| zero slopes at typ, 3.3 V, pmu | a maximum at 18.1 C (T0) and a minimum at 111.1 C | 18.5 C and 113.5 C | `test_each_zero_slope_lies_within_10_c_of_the_prediction` |
| box TC at typ, slow, fast, 3.3 V, pmu | 8.2, 19.1, 15.9 ppm/C | 8.9, 16.4, 16.6 ppm/C | the `tc` bench and `obeyspec curves` |
| supply at fast, 3.6 V, 125 C | pmu 13.46 uA, sensor 5.33 uA | pmu 13.54 uA, sensor 5.36 uA | `test_the_supply_current_at_fast_3v6_125_c_lies_within_10_percent` |
| loop at typ, 3.3 V, 27 C, pmu | 43.8 dB at 1 kHz, 143 kHz, 73.5 degrees | 43.8 dB, 145 kHz, 71.5 degrees | `test_loop_gain_and_margin_agree_with_an_ngspice_loop_run` |
| array sigma/mean of vref at 125 C, pmu | 0.639 % | 0.668 % (200 samples of the array alone) | `test_array_spread_matches_the_prediction` |

The budget itself is held by hand in `tests/test_size_budget.py`. A specification written in the test at 0.55 V and 9 uA is sized as well, and its I_P stands to the pmu's as the two budgets by hand give it.

The cell has a PMOS mirror of degenerated units (the diode, branches A, B and C, and the amplifier's tail), cascoded by a second diode so that every branch sees the diode's drain voltage. The error amplifier is a PMOS pair with an NMOS mirror load and an NMOS second stage that drives the cascode diode, and its tail is a copy of the mirror whose gate follows `vbp` through a low-pass (a long PMOS held on by its gate on `vss`, and a MIM of 26 um square, about 1 pF, to `vdd`). An NMOS with its gate, source and bulk on `vss` (MFC, 0.3/1 um) sits on the tail's gate `vbt`. It is off at the operating point. When the supply falls, the MIM takes `vbt` below `vss` by as much as it stood below `vdd`, and the clamp's junction and channel empty the MIM there, so that the tail starts off when the supply returns, as after a first power-up. The dominant pole is Cc to vss behind a series resistor at the first-stage output. Q3 (three npn13G2 devices on Q1's base) sits behind an hv NMOS cascode whose gate is the amplifier's tail, and feeds the PMOS diode at `vbpp`. The start-up compares a copy of the Q3 current against a weak always-on PMOS. While the copy is the smaller one, an hv NMOS (the starter, MSU) pulls the cascode diode down with at most the branch current, and a source follower from `vdd` (the kick, MSV) lifts the second stage's gate.

The kick was added when the sensor's first run on its schematic settled in up to 188 us. In a dead-zone state va and vb differ by tens of millivolts at most, so the pair lifts the second stage's gate through Cc with a small share of its tail current. At the sensor's current that took about 150 us at slow, -40 C. The kick lifts that gate within a tenth of the start-up row's limit and is off at the operating point, where its gate sits near 0 V and its source near 0.87 V.

The loop model counts a path that a self-biased amplifier has and a textbook OTA has not. The tail is a mirror unit, so every change of the branch current also enters the pair, and the half through MP1 reaches the output only through the NMOS mirror's pole. Above that pole the tail's change appears at the output against the wanted signal. Without the low-pass ahead of the tail's gate this path cost about 30 degrees at the unity-gain frequency. The model read 14 to 16 degrees more margin than the loop bench at -40 C before it counted the drain charge (below), so the compensation keeps the model's margin 22 degrees above the target at every corner. With it, the model's least margin (67.3 degrees for both cells) lies 6.3 and 2.2 degrees above the bench's worst (61.0 and 65.1 degrees at fast, -40 C, 3.0 V, 2026-12-26, with the balancing devices of 10 emitters), and the guard was left as it is.

The loop model also counts each long device's drain charge against its gate (PSP's `cdg`, minus the derivative of the drain's charge by the gate's voltage). In saturation the drain answers a gate step at once with s cdg of the wrong sign, which is a right-half-plane zero at gm / cdg. In the NMOS mirror that zero follows MN4, and the diode node holds both gates less what MN3's own drain hands back, since its drain is its gate. For pmu's load of 18.58/56 um at typ, 27 C, cdg is 0.98 pF against a cgg of 2.98 pF, so the mirror's pole lies at 190 kHz with a zero at 960 kHz behind it, and the pair (80/14 um, cdg 0.71 pF) adds a zero at 2.4 MHz. An ngspice run of the mirror alone in the broken loop showed the same shape (34 degrees of lag at 100 kHz, 95 at 473 kHz and 126 at 1 MHz, flattening 12 dB down), which a single pole does not give. Without these terms, on the copies 1/2 and 1/2 that the leakage's new R2/R1 brought, the model read 71.3 degrees of margin at typ, 27 C against 57.7 degrees from the ngspice loop run of `test_loop_gain_and_margin_agree_with_an_ngspice_loop_run`, and the loop bench's worst fell to 47.6 degrees. With them, and Cc and Rc sized on them, it reads 73.5 against 71.5 degrees (`make test`, 2026-12-26). `test_the_mirror_has_its_pole_and_its_right_half_plane_zero_by_hand` and `test_the_pairs_drain_charge_delays_the_loop_as_a_right_half_plane_zero` in `tests/test_size_ref_hand.py` hold both terms by hand.

The tool lists the figures that miss their targets at the end of its output and in the design file, the misses of stretch goals apart from those of binding rows. The area estimate before routing misses the pmu's stretch goal of 20,000 um2, mostly because of the resistors, and no other figure of either design misses, so `size ref` exits 0 for both. Before this it listed the area as a miss like any other and exited 1 for pmu. Flicker noise is not estimated by the tool, and the noise bench measures it.

### Supply rejection and the loop-gain target

The mirror's diode (MPD) carries the current that the second stage (MN5) sinks, so with the amplifier's output held its gate follows `vdd`, and so do `vbp`, the cascode gates on `vbc` and every branch. A branch then moves with the supply only where the diode's current moves or where a branch's own output conductance lets the supply through. `supply_rejection` models these paths at every corner, at the coldest, nominal and hottest temperatures and at both supply ends, as the ripple of the branch current per volt on `vdd` with the loop open:

| Path | How it enters |
|---|---|
| the second stage's drain conductance | `vbc` follows `vdd`, so MN5's current changes by its gds at its drain voltage in the circuit, and every branch copies the diode |
| the cascoded branches | each branch against its cascode, R_unit (1 + gm/gds) of the cascode |
| the second stage's gate-drain overlap | `vbc` couples into the first stage's output, whose impedance is Cc at these frequencies |
| the tail through the pair's common mode | the tail's gate follows `vdd` through its MIM and `vbp` through the filter's PMOS, but that PMOS's gate capacitance holds it towards `vss`; the tail's ripple enters the pair in common mode, whose halves differ at the output by the load's output conductance and the mirror's pole |

The sum, into R3 and divided by 1 + T of the loop model at the PSRR row's frequency, is the estimate. The second stage's drain voltage is vdd less the diode chain's drop, which the tool probes with the diode's source its degeneration below its bulk, and the filter's PMOS is probed with its source at `vbp`, 1.7 V below its bulk on `vdd`. Both body effects matter. Without the first the drain voltage came out 157 mV high at slow, 125 C, 3.0 V, and without the second the tail's path came out eight times too small. The model is what sets PSRR in this circuit: MN5's gds and the tail's path dominate at 3.0 V, where MN5 sits 0.43 to 0.79 V from its source and the filter's PMOS barely conducts. Both fall at 3.6 V, which is why the psrr bench reads about 6 dB more there.

| Condition | pmu, estimate | pmu, bench | sensor, estimate | sensor, bench |
|---|---|---|---|---|
| slow, 3.0 V, 125 C (the row's worst) | 76.3 dB | 77.4 dB | 68.9 dB | 70.9 dB |
| typ, 3.0 V, -40 C | 79.6 dB | 81.6 dB | 73.3 dB | 76.2 dB |
| fast, 3.6 V, -40 C | 89.3 dB | 90.3 dB | 85.3 dB | 86.2 dB |

Over all 18 conditions of the row, the estimate lay 0.4 dB above to 2.0 dB below the bench for pmu and 2.7 dB above to 2.8 dB below it for the sensor (the psrr bench on the schematics in `signoff run` and `signoff sim`, and the estimates of `make generate`, on 2026-12-26, on the sizing with the collector's leakage counted and balancing devices of 10 emitters). On the sizing before the leakage was counted the estimate lay within 2.6 dB. `test_the_estimate_agrees_with_the_psrr_bench` in `tests/test_supply_rejection.py` holds the worst condition within 6 dB for both cells.

The loop gain buys two things here, and `loop_target` derives a target for each:

- At DC, the finite gain leaves an error in vref. The second stage's gate must sit at its own Vgs, away from the level at which the first stage is balanced (its load's Vgs), so the input settles off balance by that difference over the first stage's gain. In vref this is R3 gm5 (Vgs5 - Vgs_load) / T0. It must stay within a tenth of the spread row's 3-sigma (1.8 mV for pmu), and its change over temperature at each corner within a tenth of the TC row. The largest product, 34.8 mV at fast, 27 C for pmu, asks for 25.7 dB.
- At the PSRR row's frequency, the loop divides the open loop's ripple. |T| must lift the estimate 6 dB above the PSRR row at every condition, the model's agreement with the bench. |1 + T| is at least |T| - 1, so the target is 20 log10(10^((row + 6 - open loop) / 20) + 1) at the condition where the open loop lets most ripple through.

| Target | pmu | sensor | the model's least |
|---|---|---|---|
| DC | 25.7 dB (fast, 27 C) | 23.1 dB (fast, 125 C) | 62.8 dB and 63.8 dB |
| at 1 kHz | 19.3 dB (slow, 3.0 V, -40 C, open loop 32.7 dB) | 20.6 dB (typ, 3.0 V, -40 C, open loop 31.2 dB) | 39.7 dB and 34.7 dB |

The first plan asked for 55 dB at 1 kHz, the PSRR row plus 10 dB, on the rule that PSRR is the loop gain less 8 dB. That rule does not hold here: pmu reads 80 dB of PSRR at 42 dB of loop gain, because the diode-connected mirror and the cascodes already keep most of the supply out of the branches. Both designs meet the derived targets. The project's own `loop_gain` rows follow them, rounded up, at 20 dB for pmu and 21 dB for the sensor, and `test_the_loop_gain_row_follows_the_target` holds each row to its design. `test_the_target_at_the_psrr_frequency_by_hand` runs the psrr bench with the amplifier's inputs held (a farad to ground on `va` and `vb`), which opens the loop, and works the target by hand from that figure (17.3 dB for pmu and 19.1 dB for the sensor against the tool's 19.3 and 20.6 dB, since the model's open loop lets 1.8 to 2.2 dB more ripple through, in `make test` on 2026-12-26). `test_the_dc_target_by_hand` probes MN5 and the load at the governing corner on their own and works the DC target by hand, within 0.1 dB of the tool's.

### The start-up estimate

`size ref` estimates the start-up at every condition of the start-up row: each corner, both ends of the temperature and supply ranges, each ramp of the row, and held or not, as the startup bench runs them (48 conditions). The startup bench's waveforms of both cells (typ, -40 C, 3.0 V, held, 1 us and 1 ms ramps, and slow, 125 C and fast, -40 C, 3.6 V, run on 2026-12-26) show the sequence. The kick lifts the second stage's gate `vo1` through Cc, the core comes up and overshoots, and the tail's gate `vbt`, which the filter's MIM holds at `vdd` through the hold, falls through the filter's PMOS towards `vbp`. Until the tail carries a good share of its current the pair cannot hold the core, which may fall back and be started again. In both cells `vbt` still lay 0.2 to 0.3 V above its final level at 3.0 V when vref entered the band, and at 3.6 V, where the filter is fast, it had arrived. The estimate adds four parts (`startup.settle`):

- the kick: Cc lifted by the second stage's gate voltage at the kick's current, probed at its drawn size with 1 V of gate drive and `vdd - vo1` across it at each corner, temperature and supply end;
- the lift: the same less the ramp, the part of the lift that a fast ramp has not done before the hold lets go (the kick part less 1 us after a 1 us ramp, none after 1 ms). After a slow held ramp `vo1` sits at the kick's level and the pair must pull it back through Cc, for which the kick part also stands. In pmu's bench the held 1 us and 1 ms ramps lay about one kick part apart;
- the filter: a transient of the filter's PMOS and MIM alone (`startup.filter_deck`), `vbt` from `vdd` to `vbp`'s final level plus the swing that halves the tail's current (`startup.swing`, from probes of the tail's unit at its current and at half of it, with its degeneration);
- the loop: ln(100 / band) time constants of the unity-gain frequency at that corner and temperature.

After a ramp that is not held the core starts during the ramp, so the estimate is the held one less the ramp, or 0. The half share and the kick's standing for the pull-back were fitted to these two cells' benches and are the model's weakest parts. The tool prints every part by corner, temperature and supply, the estimate at each condition, and the worst condition with its parts. pmu's worst is 38.5 us at slow, held, 1 us ramp, 125 C, 3.0 V (lift 7.3, kick 8.3, filter 14.1 and loop 8.8 us), the sensor's 68.9 us at the same condition.

Where the worst estimate lies above 0.8 of the row (`STARTUP_SHARE`, the agreement held against the bench), `size_for_startup` draws the tail filter's PMOS faster, aiming the filter's part at what the other parts leave it, and sizes the design again with the same copies, at most three times and at most four times faster a step. A faster filter moves the tail's pole and so the loop and PSRR estimates, so a step that brings a binding miss that the design did not have is not taken. A start-up estimate still above the row is a miss, named with its condition and what blocked it: the parts that a faster filter leaves (the kick and the loop's settling) where they alone exceed 0.8 of the row, a new miss, or the count of steps. With a row of 8 us, below pmu's loop part of 8.8 us, the command lists the miss and exits 1, and with the same row in the stretch table it lists a stretch miss and exits 0. pmu and the sensor need no step. The kick is no knob of this sizing, because the bench did not follow it (the study below).

The sizing meets a row set 10 % below the sensor's bench worst, and misses a tighter row of pmu. The sensor's specification with a start-up row of 64.2 us (0.9 of 71.4 us, rounded down) is drawn with the tail filter 1.39 times faster (0.3/77.03 um against 0.3/106.84 um) and a kick sized for a tenth of the row (0.3/2.9 um against 0.3/4.52 um), with a worst estimate of 51.1 us and no miss; every other part of the design is the sensor's. Its startup bench (`signoff sim signoff/ref_sensor.toml startup --schematic` on that sizing in a scratch copy of the project, 2026-12-28) meets the row at all 48 conditions. Bench (estimate), us:

| corner, temperature, supply | held, 1 us | held, 1 ms | not held, 1 us | not held, 1 ms |
|---|---|---|---|---|
| typ, -40 C, 3.0 V | 39.1 (29.0) | 37.0 (25.8) | 38.7 (28.0) | 0.0 (0.0) |
| typ, -40 C, 3.6 V | 25.6 (19.4) | 24.3 (16.3) | 25.2 (18.4) | 0.0 (0.0) |
| typ, 125 C, 3.0 V | 51.5 (39.6) | 42.9 (36.5) | 50.9 (38.6) | 0.0 (0.0) |
| typ, 125 C, 3.6 V | 36.0 (30.0) | 29.8 (26.9) | 35.5 (29.0) | 0.0 (0.0) |
| slow, -40 C, 3.0 V | 49.9 (43.1) | 50.9 (38.3) | 49.5 (42.1) | 0.0 (0.0) |
| slow, -40 C, 3.6 V | 31.5 (25.0) | 30.9 (20.2) | 31.1 (24.0) | 0.0 (0.0) |
| slow, 125 C, 3.0 V | 63.4 (51.1) | 53.9 (46.8) | 62.7 (50.1) | 0.0 (0.0) |
| slow, 125 C, 3.6 V | 44.0 (35.7) | 37.6 (31.5) | 43.5 (34.7) | 0.0 (0.0) |
| fast, -40 C, 3.0 V | 31.0 (20.9) | 27.6 (19.0) | 30.6 (19.9) | 0.0 (0.0) |
| fast, -40 C, 3.6 V | 20.7 (15.3) | 19.2 (13.4) | 20.4 (14.3) | 0.0 (0.0) |
| fast, 125 C, 3.0 V | 41.7 (31.7) | 34.1 (29.5) | 41.2 (30.7) | 0.0 (0.0) |
| fast, 125 C, 3.6 V | 29.2 (25.3) | 23.4 (23.2) | 28.7 (24.3) | 0.0 (0.0) |

The worst lies at the estimate's worst condition, 1.3 % inside the row. Every estimate lies below its bench figure (0.65 to 0.99, 14 of the 36 that are not 0 within 20 %), so the share of 0.8 is what carried the row. `test_a_row_below_the_sensors_bench_worst_draws_its_filter_faster` sizes this specification, and `test_the_sensor_resized_for_the_row_meets_it_on_the_bench` runs its bench at the worst condition. Only the startup bench was run on it.

pmu's specification with a row of 27.5 us is drawn with a filter 1.55 times faster and a kick sized for a tenth of the row (0.3/0.84 um against 0.3/3.21 um), with a worst estimate of 21.8 us (`test_a_tight_row_draws_the_filter_faster_until_the_estimate_meets_it`). The startup bench on its schematic reads 39.0 us at that condition (`test_the_design_resized_for_the_row_meets_it_on_the_bench` in `make test` on 2026-12-28, a listed miss). The study below shows why: the estimate's kick part falls with a stronger kick while the bench does not, and the bench falls more steeply with the filter than the estimate once the filter is four times faster. A better model of the start-up after the kick (the pull-back of `vo1` by the pair and the loop at the tail's share) is the next step.

The table compares the estimate in the committed design files with the startup bench at every condition: both from `signoff sim CONFIG startup --schematic` on 2026-12-28, on the circuit of this sizing. `make startup-bench` writes the bench's figures from those run folders (`build/signoff/ref_pmu.sim.startup` and the sensor's folder of CI's `signoff sim`) into `tests/cases/startup_bench.toml`, and `make startup-table` prints this table. An estimate agrees where it lies within 20 % of the bench (0 only against 0).

| condition | ref_pmu bench (us) | ref_pmu estimate (us) | ref_pmu ratio | ref_sensor bench (us) | ref_sensor estimate (us) | ref_sensor ratio |
|---|---|---|---|---|---|---|
| fast_hold0_1m_-40c_3v0 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| fast_hold0_1m_-40c_3v6 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| fast_hold0_1m_125c_3v0 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| fast_hold0_1m_125c_3v6 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| fast_hold0_1u_-40c_3v0 | 21.0 | 16.4 | 0.78 (miss) | 34.6 | 28.9 | 0.83 |
| fast_hold0_1u_-40c_3v6 | 13.8 | 13.5 | 0.98 | 23.1 | 20.9 | 0.91 |
| fast_hold0_1u_125c_3v0 | 29.5 | 23.2 | 0.79 (miss) | 45.9 | 40.4 | 0.88 |
| fast_hold0_1u_125c_3v6 | 18.5 | 20.0 | 1.08 | 33.0 | 31.4 | 0.95 |
| fast_hold1_1m_-40c_3v0 | 16.7 | 13.7 | 0.82 | 31.1 | 25.7 | 0.83 |
| fast_hold1_1m_-40c_3v6 | 10.0 | 10.9 | 1.09 | 21.3 | 17.8 | 0.84 |
| fast_hold1_1m_125c_3v0 | 26.2 | 20.2 | 0.77 (miss) | 38.9 | 37.3 | 0.96 |
| fast_hold1_1m_125c_3v6 | 14.3 | 17.1 | 1.20 | 27.9 | 28.3 | 1.02 |
| fast_hold1_1u_-40c_3v0 | 21.0 | 17.4 | 0.83 | 35.2 | 29.9 | 0.85 |
| fast_hold1_1u_-40c_3v6 | 13.7 | 14.5 | 1.05 | 23.6 | 21.9 | 0.93 |
| fast_hold1_1u_125c_3v0 | 29.7 | 24.2 | 0.81 | 46.8 | 41.4 | 0.88 |
| fast_hold1_1u_125c_3v6 | 18.7 | 21.0 | 1.12 | 33.8 | 32.4 | 0.96 |
| slow_hold0_1m_-40c_3v0 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| slow_hold0_1m_-40c_3v6 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| slow_hold0_1m_125c_3v0 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| slow_hold0_1m_125c_3v6 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| slow_hold0_1u_-40c_3v0 | 31.6 | 33.9 | 1.07 | 56.3 | 61.9 | 1.10 |
| slow_hold0_1u_-40c_3v6 | 22.3 | 24.2 | 1.09 | 35.2 | 36.3 | 1.03 |
| slow_hold0_1u_125c_3v0 | 43.7 | 37.5 | 0.86 | 70.4 | 67.9 | 0.96 |
| slow_hold0_1u_125c_3v6 | 29.5 | 29.6 | 1.00 | 49.6 | 46.3 | 0.93 |
| slow_hold1_1m_-40c_3v0 | 26.8 | 26.8 | 1.00 | 57.2 | 53.8 | 0.94 |
| slow_hold1_1m_-40c_3v6 | 16.7 | 17.2 | 1.03 | 34.4 | 28.3 | 0.82 |
| slow_hold1_1m_125c_3v0 | 38.4 | 31.2 | 0.81 | 61.4 | 61.4 | 1.00 |
| slow_hold1_1m_125c_3v6 | 23.2 | 23.3 | 1.01 | 43.5 | 39.8 | 0.92 |
| slow_hold1_1u_-40c_3v0 | 31.8 | 34.9 | 1.10 | 56.9 | 62.9 | 1.11 |
| slow_hold1_1u_-40c_3v6 | 22.3 | 25.2 | 1.13 | 35.7 | 37.3 | 1.04 |
| slow_hold1_1u_125c_3v0 | 44.5 | 38.5 | 0.86 | 71.4 | 68.9 | 0.96 |
| slow_hold1_1u_125c_3v6 | 29.8 | 30.6 | 1.02 | 50.4 | 47.3 | 0.94 |
| typ_hold0_1m_-40c_3v0 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| typ_hold0_1m_-40c_3v6 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| typ_hold0_1m_125c_3v0 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| typ_hold0_1m_125c_3v6 | 0.0 | 0.0 | - | 0.0 | 0.0 | - |
| typ_hold0_1u_-40c_3v0 | 25.9 | 23.0 | 0.89 | 43.8 | 40.9 | 0.93 |
| typ_hold0_1u_-40c_3v6 | 17.5 | 17.9 | 1.03 | 28.6 | 27.3 | 0.96 |
| typ_hold0_1u_125c_3v0 | 36.6 | 29.1 | 0.79 (miss) | 56.9 | 51.6 | 0.91 |
| typ_hold0_1u_125c_3v6 | 24.1 | 24.2 | 1.01 | 40.6 | 38.0 | 0.94 |
| typ_hold1_1m_-40c_3v0 | 20.9 | 18.5 | 0.89 | 41.6 | 35.7 | 0.86 |
| typ_hold1_1m_-40c_3v6 | 13.0 | 13.5 | 1.04 | 27.1 | 22.2 | 0.82 |
| typ_hold1_1m_125c_3v0 | 32.1 | 24.7 | 0.77 (miss) | 48.8 | 47.0 | 0.96 |
| typ_hold1_1m_125c_3v6 | 18.2 | 19.9 | 1.10 | 34.9 | 33.5 | 0.96 |
| typ_hold1_1u_-40c_3v0 | 25.9 | 24.0 | 0.93 | 44.4 | 41.9 | 0.94 |
| typ_hold1_1u_-40c_3v6 | 17.5 | 18.9 | 1.08 | 29.1 | 28.3 | 0.97 |
| typ_hold1_1u_125c_3v0 | 37.2 | 30.1 | 0.81 | 57.9 | 52.6 | 0.91 |
| typ_hold1_1u_125c_3v6 | 24.0 | 25.2 | 1.05 | 41.4 | 39.0 | 0.94 |

ref_pmu: 5 of 48 conditions outside 20% (signoff sim of the startup row on both schematics, 2026-12-28, the circuit with the tail filter's clamp and the starter sized at the branch current where it is strongest)
ref_sensor: 0 of 48 conditions outside 20% (signoff sim of the startup row on both schematics, 2026-12-28, the circuit with the tail filter's clamp and the starter sized at the branch current where it is strongest)

pmu's estimate lies within 20 % at 43 of its 48 conditions and the sensor's at all 48. The estimate's worst condition is the bench's worst for both cells. All five of pmu's misses lie 21 to 23 % below the bench, at typ and fast, 3.0 V. There pmu's bench shows the core coming up and falling back while the tail is still off, one more start than the estimate counts (pmu, fast, -40 C, 3.0 V, no hold, 1 us ramp: vref at 0.93 V at 4 us and 0.14 V at 5 us, at 0.59 V at 8 us and 0.28 V at 9 us, and up to stay from 12 us). `tests/test_startup_estimate.py` holds each condition within 20 % with these five as listed misses, the worst condition, each part at the worst condition by hand, the filter part against a second deck timed with `.meas` and the kick's current against a plain operating point.

A study of the knobs: each specification sized with the tail filter's PMOS or the kick drawn faster (the speed forced in a copy of the tool), each schematic netlisted by xschem and run on the startup deck that `size ref` writes, in the same way as signoff but outside it, on 2026-12-26, on the circuit before the tail filter's clamp, with the starter then drawn for 1.2 times the branch current where it is weakest. Settle time on the bench, with the estimate of the same design file in brackets (us):

| sized with | slow, held, 1 us, 125 C, 3.0 V | typ, held, 1 us, -40 C, 3.0 V | slow, held, 1 ms, 125 C, 3.0 V | fast, held, 1 us, -40 C, 3.6 V |
|---|---|---|---|---|
| pmu, the rules (as drawn) | 44.2 (38.5) | 30.0 (24.0) | 38.6 (31.2) | 14.6 (14.5) |
| pmu, the filter 2 times faster | 39.0 (31.6) | 19.1 (19.6) | 31.6 (24.3) | 10.6 (13.0) |
| pmu, the filter 4 times faster | 20.6 (26.4) | 13.3 (17.1) | 19.9 (19.1) | 6.4 (11.6) |
| pmu, the kick 4 times stronger | 45.5 (26.1) | 26.6 (14.0) | 38.7 (25.0) | 12.4 (7.3) |
| pmu, a row of 27.5 us (filter 1.55 times, kick for 2.75 us) | 40.9 (21.8) | 24.6 (11.3) | 33.8 (20.5) | not run |
| the sensor, the rules (as drawn) | 65.8 (68.9) | 40.5 (41.9) | 61.6 (61.4) | 21.0 (21.9) |
| the sensor, the filter 2 times faster | 52.0 (48.8) | 31.4 (29.8) | 47.3 (41.3) | 16.3 (17.9) |
| the sensor, the filter 4 times faster | 43.9 (40.7) | 26.7 (23.8) | 41.3 (33.4) | 13.5 (16.0) |

The rows as drawn took their bench figures from the signoff runs of that circuit. A faster filter shortens the start-up of both cells at every condition; for pmu at slow, 125 C it does so in a step between 2 and 4 times, where the core no longer falls back after its first start. A stronger kick does not shorten it. The estimate follows the filter's speed within 20 % for the sensor (0.81 to 1.19 of the bench) and not for pmu (0.77 to 1.81). No sum of the three parts with fitted weights did much better over these 96 runs (the 72 of both cells as drawn that are not 0, and the 24 of the study): the estimate as it stands lies within 20 % in 73, and weighted sums of the filter, the loop and the kick in 67 to 70.

### The collector's leakage, T0 and the balancing devices

Every npn13G2 leaks from its collector into the substrate, about 85 pA at 125 C at typ, by the collector-substrate diode of the kit's card (see [The characterised device](#the-characterised-device)). In the core, Q1's junctions carry their branch's current less the leakage of Q1's M devices and of the balancing devices, and Q2's carry theirs less the leakage of its 8M devices. Q2's devices carry an eighth of the current each, so the leakage is a larger share of it and raises dVbe as the temperature rises: about 0.37 mV at 125 C, 1.9 mV of vref, in the first sizing of pmu. `core.solve` counts it at every corner and temperature, and `size ref` chooses R2/R1 for the least box TC at the worst of the three corners (the row holds at each), not at typ alone.

The tool prints the predicted vref at -40, 0, 27, 60, 100 and 125 C and the box TC at each corner, every zero-slope point of the typ curve with its kind, and both ends. A curve whose hot tail rises has a maximum and a minimum inside the range. The tool calls the zero-slope point of highest vref T0, or the end of highest vref where the curve has no maximum, and says which.

Balancing devices cancel part of Q2's extra leakage on Q1's side. Each is an npn13G2 of 10 emitters (`Nx=10`, the most that the kit's card holds) with its collector on `va` and its base and emitter on `vss`, so that it is off and its collector carries the substrate junction's leakage and a little more: a single-device run at 125 C drew 464.5 pA from `va` against 438.9 pA from the law (88.9 against 84.7 pA for a unit device), the rest being reverse and transport current into its base and emitter and the solver's gmin across its reverse-biased junctions. They sit in the reference's own top cell beside Q3, never in `hbt_array`, which both references share and the locked `dvbe` row measures. The issue that asked for them wired the base and emitter to `va` as well, so that only the substrate junction is biased. One such device kept ngspice from any operating point of the sensor, and LVS drops a device whose terminals all lie on one net, so they are wired off. An off device dissipates picowatts, so the card's self-heating network is switched off for them (`selft=0`, through the instance's netlist format in the schematic). Left on, their thermal nodes took NaN on ngspice's first Newton steps and sent the operating point through gmin stepping: one TC sweep of the sensor (slow, 3.3 V) then took 19 minutes against 24 s without, and one psrr run of pmu (fast, -40 C, 3.0 V) failed in `signoff run` and took 116 s when run again, against 9 s without. A layout's extracted devices carry the card's default, so the whole layout must hold this again.

The card scales the substrate junction's saturation currents by Nx^0.7 and Nx, so a device of 10 emitters leaks 5.2 times a unit's at 125 C (5.6 times at 85 C) in 3.9 times its site (22.45 x 6.21 um, the kit generator's outline, against the array's pitch of 5.8 x 6.21 um). The first form drew unit devices, 75 for pmu and 125 for the sensor. Each device brings its own inner nodes to ngspice's matrix, and with 125 of them one start-up run of the sensor took 23.6 s against 13.9 s with 24 devices of 10 emitters and 11.0 s with none (one core, 2026-12-26); over all the benches that made the clean-clone CI run 77 minutes on 2 cores. `core.BALANCING_NX` holds the emitter count, the device file records the law at 10 emitters beside the unit's (`[corner.X.balancing_leakage]`), and `test_ten_emitters_scale_the_card_by_hand` holds the scaling.

An off npn13G2 also gives the model NaN on the first Newton step of every operating point found from scratch in these decks (one balancing device in the sensor's TC deck at slow, 3.6 V was enough, and the deck without one converged straight). In a copy of the card for that device alone, `rci = 0` (no quasi-saturation) or the `off` flag on its inner device removed the NaN; the cause inside the model was not traced further. ngspice then steps gmin, and with its default factor of 10 between steps that took from a few seconds to more than 100 s by the count of devices and the condition: the first two points of the sensor's TC sweep at slow, 3.6 V took 108 s with 125 unit devices. Every deck that starts from the nodeset now sets `gminfactor=2`, which took 2.7 s there, and every figure of the sensor's op, tc, psrr, startup, line and noise benches moved by less than 1e-4 of its value (a rerun of the 373 runs of the CI run of 2026-12-26 with only that option added). KLU in place of the default solver cut the start-up runs' time by a fifth but failed the first point of the walk in 41 of 355 runs, so the solver stays. The stepping's time does not follow the factor in any order: on the committed design the sensor's psrr run at slow, -40 C, 3.6 V took 170 s with a factor of 2 and 3.0, 3.3 and 3.8 s with 1.5, 3 and 5, at the same figure. Such runs remain, and they cost CI time, not figures.

`choose_balancing` weighs, in steps of the leakage of one unit of M of Q2's devices at typ and the hottest temperature, the count of devices that first reaches 0, 1, ... 7 such units (0, 5, 10, 15, 20, 25, 29 and 34 devices; 34 balance Q2's extra 7M devices in full), each with R2/R1 chosen for it, and draws the fewest whose worst-corner box TC lies within 1 ppm/C of the best count's, since each device costs 139 um2 and about 19 fF on `va`. For pmu the model gives 19.8 ppm/C at the worst corner with none, 17.4 with 15 and 16.8 at best with 25, and it draws 15. For the sensor it gives 36.2 with none and 19.4 with 25 (18.8 at best with 29), and it draws 25.

`obeyspec balancing ref_pmu ref_sensor` (`make study-balancing`) simulates the box TC at 3.3 V on the drawn resistors with none, the drawn count and the 34 devices that balance Q2's extra devices in full, beside the model on the same resistors. `doc/leakage_balancing.md` holds its table; the run of 2026-12-26 gave:

| Cell, devices of 10 emitters | typ | slow | fast | worst |
|---|---|---|---|---|
| pmu, none | 8.2 (8.9) | 25.2 (27.5) | 14.1 (13.8) | 25.2 |
| pmu, 15 (drawn) | 8.9 (8.2) | 16.4 (19.1) | 16.6 (15.9) | 16.6 |
| pmu, 34 | 17.3 (15.4) | 13.2 (14.3) | 25.1 (23.4) | 25.1 |
| sensor, none | 37.8 (40.1) | 60.2 (62.6) | 27.4 (29.9) | 60.2 |
| sensor, 25 (drawn) | 7.5 (7.1) | 18.9 (23.2) | 15.3 (13.3) | 18.9 |
| sensor, 34 | 20.6 (16.5) | 16.1 (16.9) | 27.9 (23.7) | 27.9 |

Each figure is the schematic's box TC in ppm/C with the model's in brackets. On the drawn resistors, none lets slow's hot tail rise and 34 overturns fast's, so the drawn count gives the least worst corner of the three for both cells. The model follows pmu's schematic within 2.7 ppm/C everywhere and the sensor's within 4.3 ppm/C. With unit devices (75 and 125, and 175 for the full count, the run of 2026-12-26 before this one) the drawn counts gave 17.0 and 21.6 ppm/C at worst and the model lay within 2.9 ppm/C. The sensor's model reads 4.3 ppm/C high at slow. Part of that is current that the model leaves out: an off device of 10 emitters draws 25.6 pA from `va` at 125 C beyond its substrate junction's law (reverse and transport current into its base and emitter), 0.64 nA for the sensor's 25 against 650 nA in Q1. By hand that lowers dVbe by n VT x 0.64/650 = 34 uV and vref at 125 C by R3/R1 times as much, 0.17 mV, about 1.7 ppm/C of box TC where vref peaks at 125 C. The rest was not analysed, and the extra current is not modelled in this release.

![ref_pmu vref against temperature](doc/pictures/ref_pmu_vref.png)

![ref_sensor vref against temperature](doc/pictures/ref_sensor_vref.png)

`obeyspec curves CELL` (`make pictures`) drew these from ngspice on each schematic at 3.3 V in 1 C steps and from the model at the same temperatures, and wrote the numbers beside each picture (`doc/pictures/CELL_vref.csv`), on 2026-12-26, with the balancing devices of 10 emitters. For pmu the model lies within 0.050 % (0.30 mV) of the schematic at every point of the three corners, and the box TC at typ, slow and fast reads 8.9, 16.4 and 16.6 ppm/C on the schematic against 8.2, 19.1 and 15.9 predicted. Before the leakage was counted the schematic gave 15.3 ppm/C at typ and 35.1 at slow, with vref rising from 100 to 125 C against a predicted peak at 31.3 C. For the sensor the model lies within 0.043 % (0.25 mV), and the box TC reads 7.5, 18.9 and 15.3 ppm/C on the schematic against 7.1, 23.2 and 13.3 predicted, where it read 28.7 to 36.3 ppm/C over the corners before. The model lies highest against the schematic at slow's hot end for both cells (0.30 mV at 125 C for pmu), which is why it reads slow's box TC 2.7 and 4.3 ppm/C high; part of the sensor's is the off devices' extra current worked above.

## Benches

`size ref` fills the bench templates (`src/obeyspec/templates/bench_*.sp.j2`) into `benches/CELL/`, and `signoff/ref_pmu.toml` and `signoff/ref_sensor.toml` list each as a `[[bench]]` of their cell. signoff runs the benches of `ref_pmu` on its extracted netlist and those of `ref_sensor` on its schematic. Every deck is a plain ngspice deck fed from `{vdd}`, and signoff supplies the models, the temperature, the mismatch seed and the cells. Every figure that a deck takes from the specification comes from the design file's `[bench]` table: vref for the guard, the supply's ends, the nominal, coldest and hottest temperatures, the PSRR row's frequency, the noise band (0.1 to 10 Hz where the specification has no noise row), the start-up band and limit, and the start-up row's fastest ramp. No template holds a figure of one design, and `tests/test_bench_bounds.py` renders every deck for two specifications written in the test, at 0.45 and 0.75 V with another supply range, temperature range, PSRR frequency, noise band, start-up band, start-up limit and fastest ramp, and holds that every guard follows vref and that no figure of pmu's design appears in their decks. Its TC bench runs on the schematic of both and gives 8.0 ppm/C at 0.45 V, where the first template's guard of 0.5 to 0.7 V printed nothing.

| Bench | What it does | Figures |
|---|---|---|
| `op` | operating point | `vref` (V), `idd_ua` (supply current) |
| `tc` | `.dc temp` from the nominal temperature up to the hottest and down to the coldest, in 1 C steps | `tc_ppm`, (max - min) / (vref at the nominal temperature x the span) x 1e6 |
| `psrr` | 1 V of AC on `vdd`, no load on `vref` | `psrr_db`, -20 log10 of vref's ripple at the PSRR row's frequency |
| `startup` | `vdd` ramps from 0 V in `{ramp}`, and with `{hold}` = 1 a bench conductance holds `vbp` at `vdd` until the ramp ends and then falls by a factor e every 100 ns, and the run lasts three times the start-up row's limit after the ramp | `settle_us` |
| `startup_cycle` | a power cycle: `vdd` ramps from 0 V in `{ramp}`, stays up for the start-up row's limit, falls to 0 V as fast as the row's fastest ramp rises, stays at 0 V for `{toff}` and ramps back in `{ramp}`, and the run lasts three times the limit after the return | `settle_us`, counted from the end of the return |
| `line` | `.dc` of `vdd` from the row's supply up to `supply.max` and down to `supply.min` | `line_mv_per_v`, the slope of vref between the two ends |
| `noise` | `.noise` over the noise row's band | `vn_uvrms` |
| `loop` | the loop cut at MN5's gate by 1 GH and closed for AC through 1 F, with the bias cell's four mirror units on `vbp` | `loop_gain_db` at the PSRR row's frequency, `unity_hz`, `phase_margin_deg` |
| `startup_sweep` | the loop broken at `vbc`, which is forced from `vdd` down to 0 V in 400 steps, finest near both rails (see [Every equilibrium](#every-equilibrium)) | `crossings`, the number of equilibria, and `drive_v`, vdd - vbc at the operating point |

Every bench prints no figure unless `vdd - v(vbpp)` is above half the PTAT diode's least drop at its current over the corners and temperatures (0.806 V for pmu and 0.805 V for the sensor), and vref lies between 5/6 and 7/6 of the specification's vref (0.5 to 0.7 V for both cells), so a stuck circuit can never pass. In the zero-current state, with `vbp` held at `vdd`, the PTAT diode carries leakage alone and drops 0.45 to 0.55 V (pmu at each corner, -40 and 125 C, 3.6 V, op runs on the schematic on 2026-12-26). The first decks typed 0.5 V for this guard, which that state passed at slow, so there the guard on vref alone held the figure back. `settle_us` is the last time after the end of the ramp at which vref lies outside the band of `rows.startup_us.band_pct` (1 %) around the operating-point vref of the same sample, supply and temperature, less the end of the ramp (interpolated to the band's edge), or 0 when vref stays inside. A run that ends outside the band prints nothing. The `startup_cycle` bench measures `settle_us` in the same way from the end of the supply's return, and prints nothing unless vref lies inside the band when the supply falls, so that every run starts its cycle from a settled cell. Each capacitor then holds about the charge of the operating point when the supply falls, which a start from every node at 0 V never shows.

The loop is cut at MN5's gate and not at an input of the pair, because both inputs carry loop signal, so a cut at one of them leaves the path through the other closed. The cut lies inside the cell, so the `loop` bench is a command of signoff's (`python -m obeyspec.loop`). It copies the cell from signoff's netlist as `CELL_loop`, finds the second stage by its connections (the NMOS from `vbc` to `vss` with its gate on `vo1`), brings its gate out, and runs `benches/CELL/loop.sp` on the copy. In a netlist that signoff extracts with `rc`, a net's other pieces are named `NET__SUFFIX` (`vo1__label0xt8`), so the command matches each pin by the net before the suffix and cuts the gate's own piece. On the rc netlist of the scratch extraction of 2026-12-27 (see [The reference's layout](#the-references-layout)) the command read 43.57 dB at 1 kHz and 70.2 degrees at typ, 27 C, 3.3 V against 43.82 dB and 71.5 degrees on the schematic, and 38.43 dB and 76.2 degrees against 38.67 dB and 77.6 degrees at slow, 125 C, 3.0 V.

Operating points of this circuit need care. Each deck starts from a `.nodeset` on ten nodes taken from the design file, with the nodes that follow the supply written as drops below `{vdd}`. It then walks the operating point from the nominal temperature to the run's temperature with `.dc temp` in 20 steps, each starting from the last. The op and start-up benches take their operating point from the walk's last step. The psrr, noise, loop and line benches go on from that step without a `reset`, so that the circuit keeps every node's value from the walk. They used to set the nodeset to the walk's last step with `alterparam` and `reset`, which starts the solve again from the nodeset's nodes alone, with every other node at 0 V. After rc extraction the other pieces of the nodeset's nets then started far from their own net (pieces joined by a few milliohm), and pmu's psrr and noise benches at slow, 125 C, 3.0 V ran for more than 600 s in gmin stepping. Without the reset, on the schematic of both cells, the psrr, noise and loop figures at slow, 125 C, 3.0 V, fast, -40 C, 3.6 V, typ, 27 C, 3.3 V, slow, -40 C, 3.0 V, fast, 125 C, 3.0 V and slow, 125 C, 3.6 V lay within 1e-4 of the figures with it (2026-12-27, run by hand). The line figure, a difference of a few microvolts per volt, moved by 0.03 and 0.10 % at typ, 27 C, 3.3 V and by up to 0.27 uV/V at slow, -40 C, 3.0 V. The nodeset, still set to the 27 C values, pulls its nodes there at the start of the solve after the walk, and one of those 48 runs (the sensor's loop at slow, 125 C, 3.0 V) took 106 s against 8 s with the reset, at the same figures. With the first start-up, a starter of less than the branch current and no kick, the operating point found straight from the 27 C values at -40 C landed in a dead-zone state (vref near 0.30 or 0.46 V) in 6 of 240 mismatch samples. With the present starter and kick the `startup_sweep` bench finds one equilibrium, so the walk avoids no false state. It stays for convergence, because on 2026-12-26 every bench found straight at its temperature (a copy of the decks without the walk, `signoff sim` of all but the sweep on both cells) converged and read figures close to those with the walk (settle times within 0.24 us), apart from the small-signal figures at slow, -40 C, 3.0 V described under [Figures on the schematic](#figures-on-the-schematic) and 2 of 40 samples of the sensor's op bench at typ, -40 C, 3.6 V, which did not converge. Every deck also sets `rshunt` to 10 Tohm, which moves vref by about 7 uV, and without which a few samples failed to converge.

Until 2026-12-27 the walk to a temperature below the nominal stopped one step short: ngspice drops a sweep's last point where the sum of its steps passes the end by rounding, so the walk from 27 to -40 C in steps of -3.35 C ended at -36.65 C (20 points, not 21), and to -10 C it ended at -8.15 C, while the walks up to 85, 100 and 125 C reached their ends (a run of the op deck at each, printing the sweep's last temperature). The op bench then printed vref and the supply current of -36.65 C at every -40 C condition, and the start-up bench took its band's centre there. The small-signal benches were not touched, since their `op` after the walk runs at the deck's temperature. The walk now ends its sweep a thousandth of a step beyond the temperature, prints where it ended, and every bench that walks prints no figure unless the walk's last point lies at the run's temperature. On the schematic of a design sized for vref 0.55 V and a supply row of 12 uA (the first of the two held-out specifications below), `signoff sim` of op, psrr, line, noise and loop at every corner, -40 and 125 C, 3.0 and 3.6 V gave the same psrr, line, noise and loop figures to every printed digit with both walks, and moved op's vref by at most 1.45e-4 of itself (slow, -40 C, 3.6 V: 0.55299 to 0.55291 V) and its supply current by 9e-5 of itself, both at -40 C. The psrr, noise and loop benches also print no figure unless the operating point that their `op` finds after the walk lies within 2e-3 of the walk's vref (`REPEAT` in `src/obeyspec/benches.py`), so that no figure comes from a state that the walk never reached. In those 36 runs the two agreed to every printed digit.

Why the pass after `reset` failed. On commit 3882015, where the small-signal benches still set the nodeset to the walk's last point and reset, the psrr bench of that design at slow, 125 C, 3.6 V failed as the review run found: after `reset` ngspice printed "The temperature limiting function received NaN", dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point failed, the last node voltages were NaN, and the run stopped on `q.xdut.xarr.xq1[24]`, a Q1 unit of the array. The message comes from the self-heating network of the kit's npn13G2, whose thermal node limits the device's temperature. Copies of that run with `selft=0` on some devices (2026-12-27, by hand) showed that the network only reports the NaN: with `selft=0` on Q3's three devices the message still came on the first solve and the run stopped on the same Q1 unit; with `selft=0` on the 225 array devices the message came only during dynamic gmin stepping; with `selft=0` on all 228 devices no message came, yet the node voltages still turned to NaN, every stepping method failed, and the run stopped on the same Q1 unit. So the failure is the solve from that start: `reset` rebuilds the circuit, every node but the eleven of the nodeset starts at 0 V at 125 C, and a Newton step from there sends an array device's equations to NaN. Which quantity inside the HBT model turned NaN first was not traced. The walk starts from the same nodeset at 27 C and steps the temperature, so it converges, and the benches now go on from its last point without a reset.

The start-up deck integrates by Gear's method with an absolute current tolerance of 10 fA. With the trapezoidal rule, the default tolerance of 1 pA and the first decks' switch released over 100 ns, the HBT model's time step stalled in two of the 48 runs of each cell once the kick lifted `vo1` during the hold (held, 1 ms ramp, 125 C). Over the runs that converged both ways on 2026-12-25, the trapezoidal runs with the 1 us release and the final deck differed by 1.87 us of settle time at most for pmu (46 runs) and by 0.17 us for the sensor (46 runs).

The hold is a conductance of 10 mS that falls from the ramp's end by a factor e every 100 ns, with a breakpoint at every corner of the fall, until it is open (10 fS and less). It follows time, not a node: a first form drove it from a control node, whose entries in the rows of `vdd` and `vbp` led ngspice's default solver to a pivot order that filled the matrix in, so that one run of the sensor with 3 sigma of offset at the pair took 395 s (338 s of it factoring) against 9 s. KLU instead of the default solver brought that run back to 9 s but failed the transient's operating point in one of pmu's 40 start-up samples, so the hold changed rather than the solver. The two forms gave the same settle time within 1 ns in each of the 88 start-up runs of pmu and of the sensor. The first decks held `vbp` with an ngspice switch, whose control fell over 1 us. Just before the release the hold carries what the second stage and the starter pull from `vbc`, about ten times the branch current (25.1 uA for pmu), because the core is still off. The switch's own time-step control took a step of about 100 ns across its threshold, cut that current within one step, and ngspice then shrank the step to 4e-19 s at a Q1 device and gave up. A specification never seen before (pmu's at 0.5 V with a PSRR row of 50 dB) stalled there in 26 of 40 mismatch samples at fast, held, 1 ms ramp, 125 C, 3.6 V, and pmu in 2 of 40 (samples 12 and 35), while the sensor did not. Starting the release 1 or 5 us later, other tolerances, more iterations and a release spread over 10 us all stalled in the same way. A release over 10 ns, the trapezoidal rule, a maximum step of 50 ns (five times slower) or a smooth fall converged. A single smooth exponential let the step grow to 150 ns before `vbp` moved and stalled when it fell by e every 50 ns, so the fall has its corners. With the falling hold every run of those 41 (nominal and 40 samples) gave a value for all three designs, and so did both start-up rows, the 48 runs and the 40 samples, of each (signoff sim, 2026-12-26, the third design with the first form of the hold). Against the switch, the settle times (every run in `doc/startup_release.md`) moved by -0.46 to +0.23 us for pmu, -0.04 to +0.09 us for the sensor and -0.31 to +0.25 us for the third design in the 48 runs, and by -0.05 to +0.12, +0.01 to +0.02 and -0.22 to -0.10 us over the samples. `vbp` now lets go about 0.3 us earlier than with the switch, so a settle time can be shorter by that much. `tests/test_startup_release.py` runs the bench at that condition on pmu's schematic (nominal, samples 12 and 35) and on the third design sized in the test (nominal and sample 1), and every run gives a value. The sensor's nominal run there is one of the runs of its startup row in CI's `signoff sim`, so the test leaves it out. The switch's deck, run in the same way once on 2026-12-26, stalled at samples 12 and 35 of pmu as in signoff.

Run every bench of the cell with

```sh
make
.venv/bin/obeyspec verify ref_pmu --corners typ,slow,fast --mc 40 --seed 11
```

On 2026-12-25, on the sizing before the budget followed the specification (I_P of 1 uA, no kick), this command ran in 25 minutes on 6 cores after `make` (which took 7 minutes), from a fresh clone. Every locked row held on the schematic at all three corners, with a spread of 0.797 % at worst (fast, 125 C), start-up within 61.2 us, and start-up over 120 mismatch samples within 59.4 us. It has not been run on the present sizing. `verify` prints the make and `signoff sim` commands that it runs (with `--schematic` where the cell has no layout) and passes signoff's output and exit code through. A cell, corner, sample count or seed that does not fit the configuration ends with a message and exit code 2 before anything runs.

### Robustness of the small-signal benches

`make study-robustness` sizes fourteen specifications (pmu's, with vref from 0.45 to 0.75 V and a supply-current row from 5 to 15 uA, the PSRR and start-up rows kept) with `size ref`, and runs the op, tc, psrr, line, noise and loop benches of each at every corner, at -40 and 125 C and at 3.0 and 3.6 V on its schematic with `signoff sim`, one design a core. It runs the same benches on pmu's extracted netlist. `doc/robustness.md` tables the runs that gave a figure by bench and condition, and every miss with the cause that its log gives. `python -m obeyspec.robustness OUT --kept` writes the table again from the designs that an earlier run finished, without running anything.

The study was run on 2026-12-27 and stopped before it ended, so that CI could run on a quiet machine. Seven designs and pmu's extracted netlist finished, 504 runs in all, and seven designs did not. Of the 504 runs, 501 gave a figure. The misses are psrr, line and noise of the design at 0.45 V and 12 uA at typ, 125 C, 3.6 V, where the operating point after the walk failed ("Transient op failed, timestep too small") and each deck printed no figure. pmu after extraction gave a figure in all 72 runs. In the designs that did not finish, three runs had sat for 10 to 28 minutes in the operating point's stepping when the study was stopped: psrr at fast, 125 C, 3.6 V of the designs at 0.45 V and 6 uA and at 0.50 V and 9 uA, and line at fast, 125 C, 3.0 V of the design at 0.55 V and 5 uA. So the pass after the walk still fails or stalls for some designs, and those runs give no figure rather than a wrong one. A likely cause, not yet shown for these runs, is the nodeset, which still holds the nominal temperature's values and pulls the operating point towards them at the start of that pass. Two earlier runs of the study also showed that two sizings at once of specifications of the same cell name shared `build/size_ref/CELL/`, and four sizings failed on each other's files. `size ref` now works in a folder of its own process.

### The start-up bench's time step

The start-up transient's longest time step is its length over 1000 (`STARTUP_POINTS` in `src/obeyspec/benches.py`): 301 ns after a 1 us ramp and 1.3 us after a 1 ms ramp, where the run lasts the ramp and 300 us. The first decks took a four-thousandth. Nearly every run's points are set by that step and not by the error control, since a run held 4137 to 4431 points with a four-thousandth, so the count sets a run's time. On 2026-12-27 `signoff sim signoff/ref_pmu.toml startup` ran both start-up rows (the 48 runs and the 40 samples) on the extracted netlist of commit 9143cac, 4 at a time, and each run's deck then ran again in its own folder with a two-thousandth and a thousandth, 4 at a time, on the same cores:

| Longest step | Points a run | Time of the 88 runs | Shift of a settle time | Worst of the startup row | Worst of startup_mc |
|---|---|---|---|---|---|
| stop / 4000 | 4137 to 4431 | 1940 s | | 48.84 us | 42.46 us |
| stop / 2000 | 2145 to 3080 | 1242 s | -0.17 to +0.13 us | 48.90 us | 42.38 us |
| stop / 1000 | 1156 to 2753 | 907 s | -0.69 to +0.29 us | 49.09 us | 42.38 us |

The run at slow, no hold, 1 us ramp, -40 C, 3.6 V, where that circuit did not start (vref kept cycling), gave no figure at any step. A two-thousandth cuts the row's time by a third and moves no settle time by more than 0.17 us, against a limit of 100 us. A thousandth saves another 335 s and moves one settle time by 0.69 us (fast, held, 1 ms ramp, 125 C, 3.6 V, 15.64 to 14.95 us), less than its step after a 1 ms ramp (1.3 us) and less than the 1.87 us between the trapezoidal rule and Gear's method recorded under [Benches](#benches). The CI runs of commits f39e88f and a160ad2, with a two-thousandth, left too little of CI's 60 minutes (see [CI time](#ci-time)), so the count is 1000. Taking a thousandth after a 1 us ramp and a two-thousandth after a 1 ms ramp would have moved no settle time by more than 0.29 us, at 1023 s for the 88 runs.

### Every equilibrium

A transient from zero shows one path and a sampled operating point shows one state, so neither shows that no false state exists. The `startup_sweep` bench breaks the loop at `vbc` and finds every equilibrium. `vbc` joins the cascode diode (MCD, which hangs from the mirror's diode at `vbp`), the gates of the other cascodes, and the drains of the second stage (MN5) and the starter (MSU). The bench copies the cell with `vbc` brought out as a port, forces it from `vdd` down to 0 V in 400 steps with cosine spacing, so that the steps are finest near both rails (0.06 mV at the rails and 14 mV in the middle at 3.6 V), and lets each step of the DC sweep start from the last. The deck sets shunts of 100 Gohm on every node. With the 10 Tohm of the other benches the sweep of pmu at slow, 27 C, 3.0 V failed to converge, and with 1 Tohm 4 of 40 mismatch samples at typ, 125 C, 3.0 V failed where `vbc` nears 0.2 V and the second stage's gate swings from rail to rail. The shunt's own current at `vbc` is taken off the returned value, and the others act as leakage of 36 pA at most, against branch currents of about 1 uA. After rc extraction `vbc` lies in pieces joined by the wiring's resistors (11 in pmu's scratch extraction), each with its own shunt, which the force reaches as well, so the command takes off the shunts of the other pieces too (`sweep.corrected`). On that netlist the sweep found one equilibrium at typ, 27 C, 3.3 V (vbc 0.868 V against 0.857 V on the schematic) and at slow, 125 C, 3.0 V (0.613 V against 0.613 V). The returned value is the current that the cell drives out of `vbc`, that is what the diode chain supplies less what MN5 and the starter pull. It is nothing at every equilibrium of the closed cell, so each sign change of it is one, and so is every run of steps within 10 pA of nothing, which counts the zero-current state where it lies at a rail. The bench prints `crossings` and, as an analog figure that mismatch moves, `drive_v`, vdd - vbc at the equilibrium of largest drive. It prints nothing when a step fails or the data holds fewer steps than the sweep.

`vbc` is chosen because every loop of the cell passes through it and, with it forced, the rest of the cell is feed-forward. The diode chain from `vdd` to `vbc` sets `vbp`, `vbp` sets the branches, the tail (through its filter) and so the core, the pair and `vo1`, the core sets Q3 and the sense path, and these set the currents of MN5, the starter and the kick, which end at `vbc` again. The cascode gates also sit on `vbc`, so they are forced too. A break at `vbp` was tried first. It left the path through the cascode gates closed, and where the sweep drove the cascodes towards cut-off that path held a strong loop: the sensor's sweep at slow, 125 C, 3.6 V then ran for more than 11 minutes in ngspice's gmin stepping. A sweep at `vbc` takes 3 to 36 s for pmu and 1 to 12 s for the sensor (58 sweeps each, eight at a time on 8 cores, 2026-12-26).

`tests/test_sweep.py` holds the counting on lists and on ideal cells with known answers (one crossing, three, a touch at the rail, a touch that does not cross, a touch just inside and just past its limit, both directions of the sweep, a repeated first step, and a run that ngspice cannot finish, which gives no figure). `tests/test_startup_checks.py` runs the bench on both cells: as drawn it finds one equilibrium, near the design's operating point, and on a copy without the starter and the kick it finds the zero-current state as well. A bistable return changes sign an odd number of times, so that copy shows three equilibria: the zero-current state, the operating point, and the unstable state between them.

The sweeps of 2026-12-26 (the runs of [Figures on the schematic](#figures-on-the-schematic)) found one equilibrium for both cells at every corner, at 3.0 and 3.6 V and at -40, 27 and 125 C, and in each of 40 samples at typ, 3.0 V, 125 C, where the starter stands least above the branch current (1.21 times it at slow, 125 C, for both cells). The equilibrium lies at `drive_v` (vdd - vbc) of 2.214 to 2.577 V over the corners for pmu and 2.193 to 2.560 V for the sensor, and over the samples at 2.279 to 2.309 V (sigma 7.5 mV) and 2.255 to 2.286 V (sigma 7.9 mV). On a copy without the starter and the kick at typ, 27 C, 3.0 V the test finds equilibria at vdd - vbc of 0.948, 1.366 and 2.418 V for pmu and 1.007, 1.445 and 2.399 V for the sensor. The first is the zero-current state, where the diode chain carries only leakage, so it lies inside the range and not at a rail.

### The start-up's ceiling and floor

The starter has a ceiling as well as a floor. A starter stronger than the branch current lifts the core past its operating point while `vo1`, which the pair moves through Cc with a small current, is still low, and the loop pulls `vo1` down further against the overshoot. When the Q3 copy turns the starter off, MN5 does not hold `vbc`, the core falls back towards zero current, and the sense path turns the starter on again: a relaxation cycle. At -40 C this cycle is a stable state of the cell beside its operating point. With the starter at 2.7 times its drawn strength and no clamp on the tail filter, pmu enters it after a power cycle at typ, -40 C, 3.0 V and cycles to the end of the run (`test_the_cycle_bench_finds_pmus_relaxation_cycle_with_a_strong_starter`).

`size ref` therefore draws the starter so that fully on, with the supply's top on its gate, it carries the branch current where it is strongest against it (fast, -40 C), and no more. Where it is weakest (slow, 125 C, 3.0 V) it carries 0.45 of the branch current in pmu and 0.44 in the sensor, so it no longer sets the floor. The kick does: in a dead-zone state the start-up node sits near the supply, the kick holds `vo1` up, and MN5 pulls `vbc` down with far more than the branch current. `size ref` checks that drive, the starter at the supply's least plus MN5 with its gate at the kick's level (`KICK_DRIVE` below the supply's least), against the branch current at every corner and at the coldest, nominal and hottest temperatures (37.8 uA against 2.69 uA at worst for pmu, 25.9 against 0.95 uA for the sensor, both at slow, 125 C), and lists a miss where it falls short. The design file's `[dead_zone]` table records that worst condition, and `test_the_dead_zone_drive_by_a_plain_operating_point` holds its drive against a plain `.op` of the two devices within 1 %. The `startup_sweep` bench, which holds the floor, finds one equilibrium at every condition and in every sample of both cells.

Copies of pmu's reduced netlist with the starter drawn shorter (2026-12-28, `signoff sim` of the startup and startup_cycle rows, every corner) show the margin below the ceiling after extraction. At 1.5 times the drawn strength every run of both rows settles, with 47.8 us at worst. At twice the drawn strength the reference has not started again 300 us after a power cycle at slow, -40 C, 3.6 V (vref 0.19 V at the run's end). `test_a_starter_half_as_strong_again_still_settles` and `test_a_starter_half_as_strong_again_starts_again_after_a_power_cycle` hold 1.5 times on both schematics, from the held state at slow, -40 C, 3.0 V and after a power cycle at typ, -40 C, 3.6 V. `test_a_strong_starter_without_the_kick_makes_no_false_state` holds that a 1/10 um starter without the kick makes no second equilibrium at slow, -40 C, 3.0 V.

### Figures on the schematic

`signoff sim signoff/ref_pmu.toml BENCH --schematic` and `signoff sim signoff/ref_sensor.toml op tc psrr startup line noise loop startup_sweep --schematic` judged every row of both cells on their schematics on 2026-12-28, on the design with the tail filter's clamp and the starter at the branch current where it is strongest, with the decks as committed. CI judges the sensor's rows in the same way, and `signoff run signoff/ref_pmu.toml` judges pmu's after extraction.

| Row | Limit | ref_pmu, worst | ref_sensor, worst |
|---|---|---|---|
| tc | 100 ppm/C or less | 16.6 ppm/C at fast, 3.0 V (8.9 at best) | 18.9 ppm/C at slow, 3.6 V (7.5 at best) |
| spread | sigma/mean 1 % or less | 0.650 % at typ, 125 C, 3.6 V (40 samples) | 0.744 % at typ, 125 C, 3.0 V (40 samples) |
| supply_current | 15 uA or less (pmu), 6 uA or less (sensor) | 13.54 uA at fast, 3.6 V, 125 C | 5.36 uA at fast, 3.6 V, 125 C |
| psrr | 45 dB or more | 77.5 dB at slow, 3.0 V, 125 C | 70.9 dB at slow, 3.0 V, 125 C |
| startup | 100 us or less | 44.5 us at slow, held, 1 us ramp, 3.0 V, 125 C | 71.4 us at slow, held, 1 us ramp, 3.0 V, 125 C |
| startup_mc | 100 us or less | 26.5 us (from 25.5 us), 40 samples | 44.8 us (from 43.8 us), 40 samples |
| startup_cycle | 100 us or less | 42.5 us at slow, 3.0 V, 125 C | no row (67.0 us at slow, 3.0 V, 125 C in a copy of its configuration with the row) |
| vref (stretch) | none | 0.59955 V at typ (0.59762 to 0.60268 V over the corners) | 0.59593 V at typ (0.59403 to 0.59904 V) |
| line (stretch) | none | -0.0001 to 0.0068 mV/V | 0.0005 to 0.0476 mV/V |
| noise (stretch) | 20 uVrms or less | 23.8 uVrms, missed | 27.8 uVrms, missed |
| loop_gain (own, stretch) | 20 dB (pmu) and 21 dB (sensor) or more, the derived targets | 38.7 to 47.9 dB, met | 34.0 to 44.0 dB, met |
| loop_margin (own, stretch) | 45 degrees or more | 61.0 to 81.2 degrees, met | 65.1 to 87.4 degrees, met |
| crossings (own, stretch) | exactly 1 | 1 at all 18 conditions | 1 at all 18 conditions |
| crossings_mc (own, stretch) | exactly 1 | 1 in 40 samples at typ, 3.0 V, 125 C | 1 in 40 samples at typ, 3.0 V, 125 C |

The op bench with the pair's inputs exchanged keeps the operating point of the cell as drawn (`test_exchanged_inputs_keep_the_operating_point`), since both senses give the same equilibrium.

The small-signal benches (`psrr`, `noise` and `loop`) and the `line` bench put 100 fS across every junction in place of ngspice's default gmin of 1 pS. At slow, -40 C, 3.0 V the tail filter's PMOS (MRF) barely conducts, so the default's picoamperes set its gate `vbt` to within a few millivolts, and the small-signal figures there depended on the path by which ngspice reached the operating point. With 1 pS the sensor's loop bench read 44.2 dB and 45.8 degrees as drawn (its operating point found by source stepping) and 40.0 dB and 65.2 degrees with the starter 0.3 % longer, which is off there. Without the walk from 27 C the pmu's read 51.0 dB and 51.2 degrees against 47.6 dB and 62.9 degrees with it. The node voltages of such pairs differed by 0.3 mV at most, the largest at `vbt`. With 100 fS every such pair reads the same within 0.01 dB and 0.02 degrees, and `test_the_loop_bench_reads_the_same_with_a_starter_a_little_longer` in `tests/test_startup_checks.py` holds it for both cells. The psrr bench of the sensor at that condition moved in the same way (79.6 dB against 75.5 dB). In silicon the junction leakage at -40 C is far below a picoampere, so the effect belongs to the simulation. The setting is a compromise between two failures of convergence, both seen after the resistors moved into their row cell, which changes the order of ngspice's matrix but no device. With 1 pS the line bench of `ref_pmu` at typ, 125 C fell back to ngspice's transient operating point and ran for more than 9 minutes, and with 1 fS the psrr bench of `ref_pmu` at slow, 125 C, 3.0 V did not converge within 100 s. With 100 fS both converge.

signoff now judges the locked rows of `ref_pmu` after extraction (see [Figures after extraction](#figures-after-extraction)), and every one of them holds there. The sensor is not laid out whole in this release, so CI holds its rows on the schematic with `signoff sim`, whose exit code it honours. The loop and crossing rows of the project's own are stretch rows for both cells until they hold after extraction, because a gating row that missed would need a pending row, and the locked list has no place for rows of the project's own. The noise rows miss, mostly from the flicker noise of the mirror and the pair. `doc/spread_attempts.md` records the sizing attempts at the spread row.

Before the kick was added, the sensor's first run settled in up to 188 us (slow, held, 1 us ramp, 3.0 V, -40 C) and its 40 samples in 133.7 to 149.3 us (2026-12-25). The pmu's run on the sizing with I_P of 1 uA is recorded in `doc/spread_attempts.md`.

The tests in `tests/test_benches.py` run each deck's own measurement on ideal cells with answers worked by hand (an RC settling before and after the ramp's end and a slow tail, a resistor with set tc1 and tc2, a resistive divider, a resistor's thermal noise, a two-pole amplifier, and cells stuck at 0.3 V or with no diode current). `tests/test_startup_checks.py` runs the start-up bench on copies of the schematic of each cell with 3 sigma of offset of each sign in series with MP2's gate and with the pair's gates exchanged, and the op bench on a copy without Q1.

## The characterised device

`obeyspec characterise` measures the kit's npn13G2 in ngspice and fits the two temperature laws that `size ref` works from:

    Vbe(T)  = VG0 - (VG0 - Vbe0) T/T0 - eta VT ln(T/T0)
    dVbe(T) = (n0 + n1 (T - T0)) VT ln 8,      T0 = 300.15 K

Vbe is that of a Q1 unit at the constant collector current `--ic`, and dVbe is that of a pair of one unit against eight units at equal collector currents. Each corner is one deck in its own folder under `build/characterise/`, with the kit's section by name (typ as `hbt_typ`, fast as `hbt_bcs`, slow as `hbt_wcs`). The base of each unit follows its collector through a unity-gain source, so the current source sets the collector current alone and VCB stays at 0. The deck steps the temperature in `.control`, and both fits use `scipy.optimize.least_squares`.

| Option | Default | Meaning |
|---|---|---|
| `--ic` | required | collector current of a unit, such as `1u` |
| `--temps` | required | start:stop:step in C, both ends included, at least four temperatures |
| `--corners` | `typ,fast,slow` | HBT corners |
| `--devices` | 1 | npn13G2 devices (Nx = 1 each) in a unit, so that the fit can be taken at the array's current density |
| `--out` | `tests/cases/DEVICE.toml` | the file to write |
| `--kit` | `ihp-sg13g2` | the only kit that the tool knows |

The file holds the inputs, a SHA-256 of the kit's HBT model files, the fitted parameters and slopes at T0 for each corner, and every simulated point, so you can refit it. A bad input, a missing ngspice or a failed run ends with a message and a non-zero exit, and an existing file is replaced only after a complete run. One run of the command took 0.9 s of wall time on this machine on 2026-12-25.

Every npn13G2 leaks from its collector into the substrate, and the fit is of the junctions alone. The command reads the collector-substrate diode's terms of the kit's own card at each corner (`ibcip`, `ncip`, `ibcnp`, `ncnp`, their activation energies `eais` and `eans`, `xii`, `xin` and `tnom`, with the card's expressions and the corner section's parameters evaluated by `src/obeyspec/leakage.py`), gives each simulated point back the leakage that its devices lost (more on Q2's side, whose devices carry an eighth of the current), and fits the points so corrected. It records the terms in each corner's `[corner.NAME.leakage]` table, and `size ref` takes the law from there. At 1 uA a unit the leakage is under 0.1 % of a device's current even at 125 C, so the fit alone could never see it. A card that lacks one of the terms, or gives one that is not a number, is refused with the term's name.

The committed `tests/cases/npn13G2.toml` comes from `obeyspec characterise npn13G2 --ic 1u --temps -40:125:15` (`make generate`, 2026-12-26):

| Corner | VG0 (V) | eta | Vbe at 27 C (V) | dVbe slope at 27 C (uV/K) | n0 | n1 (ppm/K) | Largest residual, Vbe / dVbe (mV) |
|---|---|---|---|---|---|---|---|
| typ | 0.9811 | 4.137 | 0.6654 | 192.58 | 1.02369 | 170.0 | 0.056 / 0.003 |
| fast | 0.9807 | 4.162 | 0.6593 | 192.58 | 1.02355 | 170.6 | 0.056 / 0.002 |
| slow | 0.9815 | 4.105 | 0.6734 | 192.58 | 1.02383 | 169.5 | 0.055 / 0.003 |

With the leakage given back, the largest dVbe residual fell from 0.014 mV to 0.003 mV and n1 from 171.3 to 170.0 ppm/K at typ (the file of 2026-12-25, which fitted the points as simulated).

dVbe is 1.23 % above VT ln 8 at -40 C and 4.03 % above at 125 C (typ), so its ideality rises with temperature and `size ref` must take both n0 and n1. Note that the fitted VG0 lies well below the model card's EA of 1.056 eV and eta well above its XIS of 2.3. The card's emission coefficient rises with temperature (TNF = 1.5e-4 per K), and the law can absorb that only in VG0 and eta. In a scratch copy of the model file with TNF set to 0, the same fit gave VG0 = 1.053 V, eta = 2.49 and n1 = 17 ppm/K. Use VG0 and eta as a pair, as fitted, and not as physical constants.

The tests in `tests/test_characterise_proof.py` hold the fit against ngspice and against hand calculations. In `make test` on 2026-12-26 they gave these figures:

| Check | Result | Bound |
|---|---|---|
| VT ln 8 against the ngspice pair, 27 C | 53.78 mV against 55.06 mV, +2.37 % | 5 % |
| VT ln 8 against the ngspice pair, 125 C | 71.35 mV against 74.25 mV, +4.07 % | 5 % |
| largest Vbe residual, any corner | 0.056 mV | 1 mV |
| largest dVbe residual, any corner | 0.003 mV (0.024 mV against the points as simulated, before the leakage is given back) | 0.2 mV |
| VG0 + eta VT at 27.5 C against the chord through 20 and 35 C run back to 0 K | 1.0883 V against 1.0878 V (typ), 0.5 mV at every corner | 10 mV |
| eta against the second difference of Vbe at -40, 35 and 110 C | 4.137 against 4.091 (typ) | 10 % |
| slopes at 27.5 C against the same chords | within 0.11 % (Vbe) and 0.05 % (dVbe) | 1 % |
| a unit of 25 devices at 1 uA, error of dVbe at 27 / 125 C | 2.32 % / 4.74 %, against 2.35 % / 4.78 % from `make study-density` | 0.1 point |

Vbe at every temperature is lowest at the fast corner and highest at the slow one, as the tests also check.

### The ngspice runner

Every command that simulates uses `obeyspec.ngspice.run(deck_text, folder, name, expect)`. It writes the deck into its own folder, runs `ngspice -b` there and returns every printed `name = number` line as a float. It refuses a deck that does not `set num_threads=1`. A non-zero exit, an error line in the log (ngspice can exit 0 after an error in `.control`), a garbled or repeated value, or a missing expected name raises `NgspiceError`, whose message names the deck, the first error line and the log.

## CI time

A run of `.ci/run` must end within 60 minutes on 2 cores. A clean clone of commit fa9920b with an empty HOME took 2696 s (44.9 minutes) on 2 cores (`taskset -c 0,1`) on 2026-12-29, while a second clean clone ran on the machine's other six cores, and ended green (`SIGNOFF PASS` for `ref_pmu`, and every sensor row met). Its steps took, beside earlier runs of the same kind:

| Step | fa9920b | 3c0c395 | 38b97cc | b53360a | 6367cf2 | a57444d | f39e88f | ec3273b |
|---|---|---|---|---|---|---|---|---|
| `make test` (the builds, the extraction beside the test suite, then the tests of the extracted netlist) | 983 s | 975 s | 1070 s | 1202 s | 1080 s | 858 s | 1051 s | 762 s |
| `signoff run signoff/ref_pmu.toml` (DRC, LVS and extraction of three cells, then every bench after extraction) | 990 s | 1136 s | 1479 s | 1266 s | 1204 s | 743 s | 2489 s | 1651 s |
| `signoff sim` of the sensor's benches on its schematic | 706 s | 829 s | 1074 s | 781 s | 749 s | 684 s | 1207 s | 1336 s |
| `signoff run signoff/ref_sensor.toml --only drc,lvs` | 16 s | 13 s | 22 s | 13 s | 15 s | 12 s | 19 s | 16 s |
| all | 2696 s | 2954 s | 3645 s | 3263 s | 3049 s | 2298 s | 4766 s | 3765 s |

The runs of 6367cf2, b53360a and 38b97cc did the same work (the two later commits changed the README and one check of `size ref`, whose views stayed the same to the byte), and took from 3049 to 3645 s. 38b97cc passed the bound by 45 s. The sensor's schematic runs, whose decks and netlists did not change between them, took from 749 to 1074 s, so the machine's speed alone moves a run by more than the 11 minutes that the bound left at 3c0c395. The test suite's halves took 877 and 874 s at fa9920b and 842 and 860 s at 3c0c395; at fa9920b the tests of the extracted netlist took 61 s, with one more loop run, on the reduced netlist. `tests/test_rule_lub.py` ran in 7 s on this machine, and the new tests of the layout script draw `ref_pmu` once more with Magic (about 4 s).

The run of f39e88f shared the machine with the robustness study and lost 20 minutes to one start-up sweep at slow, 125 C, 3.6 V that sat in gmin stepping (see [The extracted netlist](#the-extracted-netlist)). The benches' time, summed over the runs of each from the file times in signoff's run folders (the command file is written as a run starts and the log last), compares as follows:

| Bench | Runs | pmu after extraction (6367cf2) | pmu after extraction (a57444d) | pmu after extraction (ec3273b) | Sensor on its schematic (6367cf2) | Sensor on its schematic (a57444d) | Sensor on its schematic (ec3273b) |
|---|---|---|---|---|---|---|---|
| startup | 88 | 904 s | 567 s | 1947 s | 606 s | 474 s | 1509 s |
| startup_cycle | 12 | 135 s | | | | | |
| op | 246 | 514 s | 396 s | 464 s | 436 s | 365 s | |
| startup_sweep | 58 | 303 s | 152 s | 417 s | 136 s | 160 s | |
| tc | 9 | 154 s | 124 s | 158 s | 141 s | 122 s | |
| loop | 12 | 111 s | 70 s | 76 s | 62 s | 149 s | 192 s |
| psrr | 18 | 136 s | 61 s | 87 s | 57 s | 51 s | |
| dvbe (the array) | 6 | 64 s | 46 s | 65 s | | | |
| line | 9 | 39 s | 30 s | 45 s | 32 s | 23 s | |
| noise | 3 | 5 s | 4 s | 4 s | 4 s | 3 s | |
| all | | 2365 s | 1451 s | 3263 s | 1474 s | 1346 s | 2649 s |

The run of 6367cf2 holds the startup_cycle row (12 runs, 135 s) and the tests of the power cycle and of the start-up's ceiling and floor, which added about 220 s to `make test`; the test suite's halves took 940 and 955 s. Every other bench was slower than at a57444d as well, by 19 % (the sensor's op bench) to 39 % (the array's dvbe bench, whose deck and netlist did not change), so most of the difference is the machine's speed, which varied by 8 to 24 % between runs on one day before. The start-up, sweep and psrr runs of pmu after extraction grew by more than that (59, 99 and 123 %). signoff's extraction names a net's pieces differently from run to run, and the default solver's path follows the naming (see [The extracted netlist](#the-extracted-netlist)), which may explain the psrr and sweep runs; how much of the start-up's growth comes from the longer transients of the new starter was not measured.

Time was won earlier in the order that the plan gives, from the steps and not from a row, a corner or a sample. The start-up transient's longest step went from a four-thousandth of the run to a thousandth (see [The start-up bench's time step](#the-start-up-benchs-time-step)), the sweep solves with KLU, and the core's root search in `size ref` takes plain floats (every view the same to the byte, a sizing about 74 against 39 s).

## Pictures

The pictures under `doc/pictures/` show every schematic under `xschem/`, the layout of every cell that `make gds` builds, and vref(T) of both references on their schematics beside the core model's (`obeyspec curves`, with each run's numbers in the `.csv` beside its picture). `make pictures` wrote them on 2026-12-26, and you run it again after you change a schematic, a layout or a sizing. matplotlib draws the vref(T) pictures. xschem prints each schematic as SVG, `rsvg-convert` turns it into PNG, and `layout/picture.py` draws each GDS in KLayout with the kit's layer colours and a white frame at the cell's bounds. A picture larger than 300 kB is quantised to 256 colours, and the target fails if one is still larger. `tests/test_pictures.py` checks that every cell has its pictures and that each is a sound PNG within the limit.

![hbt_array layout](doc/pictures/hbt_array_layout.png)

The other pictures are `hbt_array_schematic.png`, `ref_pmu_res_schematic.png`, `ref_sensor_schematic.png`, `ref_sensor_res_schematic.png` and `ref_sensor_res_layout.png`.

## Repository

| Folder | Contents |
|---|---|
| `src/obeyspec/` | the tool and its jinja2 templates |
| `specs/` | the locked sizing specifications |
| `design/` | sizes and hand analysis written by `obeyspec size ref` |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice testbenches |
| `layout/` | Magic Tcl scripts and their parameters (`hbt_array/`, `res_row/` for both resistor rows, `ref/` for both references) |
| `checks/` | the layout check and the rule scripts of the project's own (not written yet) |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (inputs the project writes itself), `fixtures/` (files taken from elsewhere, with their source named) and `faults/` (planted patches) |
| `doc/` | documents, among them the design review, and `pictures/` |

## Further reading

The findings of the plan's review, and the test or run that covers each of them, are kept in `doc/design_review.rst`.
