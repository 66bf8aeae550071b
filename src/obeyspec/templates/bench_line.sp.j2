* line bench of {{ cell }}, slope of vref from 3.0 to 3.6 V, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m %}
* supply, swept below from 3.0 V, and the cell
Vdd vdd 0 DC 3.0
{{ dut }}

{{ m.start(nodes) }}

.control
set num_threads=1
{{ m.walk(nodes, true) }}
dc Vdd 3.0 3.6 0.05
let vref = v(vref)
let last = length(vref) - 1
let headroom = v(vdd) - v(vbpp)
let lowest_headroom = vecmin(headroom)
let lowest = vecmin(vref)
let highest = vecmax(vref)
echo "line: vref $&lowest to $&highest V, vdd - vbpp at least $&lowest_headroom V"
let line_mv_per_v = (vref[last] - vref[0]) / (v(vdd)[last] - v(vdd)[0]) * 1000
if (lowest_headroom gt 0.5) & (lowest gt 0.5) & (highest lt 0.7)
  echo "line_mv_per_v = $&line_mv_per_v"
else
  {{ m.stuck("line") }}
end
.endc

.end
