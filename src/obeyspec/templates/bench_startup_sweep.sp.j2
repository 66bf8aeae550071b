* startup_sweep bench of {{ cell }}, every equilibrium with the loop broken at vbc, written by {{ command }}; run it again rather than editing this file
* supply, and the cell with its node vbc brought out
Vdd vdd 0 DC {vdd}
{{ dut }}

{{ load }}

* force vbc from vdd down to 0 V, with cosine spacing so that the steps are finest near both
* rails, where the zero-current state and the fully-on state lie; the returned value is the
* current that the cell drives out of vbc, which is nothing at every equilibrium
Vmeter vbc forced 0
Vsweep sweep 0 DC 0
Bforce forced 0 V = {vdd} * (1 + cos(pi * v(sweep))) / 2

* Shunts of {{ shunt }} ohm on every node. With 10 Tohm the sweep of pmu at slow, 27 C, 3.0 V
* and with 1 Tohm 4 of 40 mismatch samples at typ, 125 C, 3.0 V failed to converge where vbc
* nears 0.2 V and the second stage's gate swings from rail to rail. The shunt's own current at
* vbc is taken off the returned current below; the others are leakage of 36 pA at most.
.option rshunt={{ shunt }}

.control
set num_threads=1
* Solve with KLU. signoff's rc extraction names a net's pieces in an order that changes from
* run to run, and with one such order the default solver's first point at slow, 125 C, 3.6 V
* sat in gmin stepping for 20 minutes, while KLU swept the same netlist in 3 s.
option klu
* each step starts from the last, from the zero-current end
dc Vsweep 0 1 {{ step }}
set wr_singlescale
let returned = i(vmeter) + v(vbc) / {{ shunt }}
wrdata {{ data }} v(vbc) returned
.endc
.end
