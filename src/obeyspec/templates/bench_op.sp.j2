* op bench of {{ cell }}, vref and supply current, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply and the cell
Vdd vdd 0 DC {vdd}
{{ dut }}

{{ m.start(nodes) }}

.control
set num_threads=1
{{ m.walk() }}
{{ m.guard("op", "[last]") }}
let idd_ua = -i(vdd)[last] * 1e6
if running
  echo "vref = $&vref"
  echo "idd_ua = $&idd_ua"
else
  {{ m.stuck("op") }}
end
.endc

.end
