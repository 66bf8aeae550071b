* loop bench of {{ cell }}, loop gain at {{ psrr_hz }} Hz broken at the second stage's gate, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply, and the cell with its second stage's gate brought out as loop_in and the
* first stage's output as loop_out
Vdd vdd 0 DC {vdd}
{{ dut }}

* the break: DC closes through the inductor, the test signal enters through the capacitor
Lbreak loop_out loop_in 1e9
Cbreak loop_in loop_ac 1
Vac loop_ac 0 DC 0 AC 1

{% if load %}* the bias cell's estimated load on vbp
{{ load }}
{% endif %}
{{ m.start(nodes) }}

{{ m.fine_gmin() }}

.control
set num_threads=1
{{ m.walk() }}

{{ m.restart() }}
op
{{ m.guard("loop") }}
ac dec 40 1 1g
let loop = -v(loop_out) / v(loop_in)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
* measures under names of their own, since ngspice prints each measure as name = value
meas ac gain_at_frequency find loop_db at={{ psrr_hz }}
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let loop_gain_db = gain_at_frequency
let unity_hz = unity
let phase_margin_deg = 180 + phase_at_unity
{{ m.recall() }}
if running
  echo "loop_gain_db = $&loop_gain_db"
  echo "unity_hz = $&unity_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  {{ m.stuck("loop") }}
end
.endc

.end
