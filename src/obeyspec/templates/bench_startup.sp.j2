* startup bench of {{ cell }}, settle time after a supply ramp from 0 V, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply ramp from 0 V in {ramp}; the DC value serves the operating point
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
{{ dut }}

* with hold = 1, a bench conductance holds vbp at vdd until the ramp ends (open at the
* operating point); from the ramp's end it falls from 10 mS by a factor e every 100 ns
* Let go smoothly, not with a switch. The hold carries what the second stage and the starter
* pull from vbc, about ten times the branch current, and a switch that cut it within one
* time step stalled the HBT model's time step at fast, 125 C, after a 1 ms ramp. The fall
* has a corner every 100 ns, each a breakpoint of Vfolds, because each breakpoint restarts
* ngspice's time step; a smooth exponential let the step grow to 150 ns before vbp moved,
* and a fall by e every 50 ns stalled as the switch did. The hold follows time rather than
* a node, since a control node's entries in the rows of vdd and vbp led ngspice's solver to
* a pivot order that filled the matrix in (one run of 9 s took 395 s).
{% set folds = 28 -%}
Bhold vdd vbp I = v(vdd, vbp) * ({hold} * u(time - 1p) * 1e-2 * exp(-pwl(time - {ramp}, -1, 0, 0, 0
{%- for fold in range(1, folds + 1) %}, {{ fold * 100 }}n, {{ fold }}{% endfor %})) + 1e-14)
Vfolds folds 0 DC 0 PWL(0 0 {ramp} 0
{%- for fold in range(1, folds + 1) %}{{ "\n+" if fold % 7 == 1 }} {ramp + {{ fold }} * 100n} {{ fold }}{% endfor %})

* the ramp time, read back in .control
Vramp ramp_time 0 DC {ramp}
Rramp ramp_time 0 1k

{{ m.start(nodes) }}

* Integrate by Gear's method with a relative tolerance of 1e-4 and an absolute current
* tolerance of 10 fA, because with the trapezoidal rule and the defaults the HBT model's time
* step stalled where the hold switch of the first decks let go at 125 C after a 1 ms ramp.
* Where both settings converge they agree within 2 us of settle time.
.option method=gear reltol=1e-4 abstol=1e-14

.control
set num_threads=1

* operating point of this sample at the final supply and this temperature, the hold
* open, from the walk's last step
{{ m.walk() }}
{{ m.guard("startup", "[last]") }}
let ramp = v(ramp_time)[last]
set operating_text = "$&vref $&ramp $&running"

* ramp the supply; the transient's own operating point, with vdd at 0 V, puts every node
* at 0 V (uic would do the same, but the HBT model fails its first step from it)
let stop = ramp + {{ window }}
* the longest time step, which sets the number of points (STARTUP_POINTS in benches.py)
let most = stop / {{ points }}
* Solve the transient with KLU. Its fill-in stays low on the extracted netlist, where the
* default solver spent most of the run factoring; the walk above keeps the default solver,
* since KLU failed the first point of some walks on the schematic.
option klu
tran 1n $&stop 0 $&most

* the last time after the ramp's end at which vref lies outside the {{ band_pct }} % band
let operating = vector(3)
compose operating values $operating_text
let vop = operating[0]
let ramp = operating[1]
{{ m.settle("startup", "ramp", "operating[2] = 0") }}
.endc

.end
