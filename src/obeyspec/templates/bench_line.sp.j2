* line bench of {{ cell }}, slope of vref from {{ vdd_min }} to {{ vdd_max }} V, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply, swept below from its own value up to {{ vdd_max }} V and down to {{ vdd_min }} V, and the cell
Vdd vdd 0 DC {vdd}
{{ dut }}

{{ m.start(nodes) }}

{{ m.fine_gmin() }}

.control
set num_threads=1
{{ m.walk() }}

* the walk's last step stands for a sweep that has no points beyond it
let supply = v(vdd)[last]
let here = v(vref)[last]
let headroom = v(vdd)[last] - v(vbpp)[last]
let up_step = ({{ vdd_max }} - supply) / 6
let down_step = ({{ vdd_min }} - supply) / 6
set supply_text = "$&supply"
set up_text = "$&up_step"
set down_text = "$&down_step"
{% for side in ("up", "down") %}
set {{ side }}_change = 0
set {{ side }}_span = 0
set {{ side }}_lowest = "$&here"
set {{ side }}_highest = "$&here"
set {{ side }}_least = "$&headroom"
{% endfor %}

{{ m.restart() }}

* sweep from the supply up to {{ vdd_max }} V and down to {{ vdd_min }} V, each sweep starting from the walk's
* last step; every figure goes into a variable of its own, because compose would read a
* minus sign between two numbers as a subtraction
{% for side, end, sense in (("up", vdd_max, "gt 1e-4"), ("down", vdd_min, "lt -1e-4")) %}
if ${{ side }}_text {{ sense }}
  dc Vdd $supply_text {{ end }} ${{ side }}_text
  let n = length(v(vref)) - 1
  let change = (v(vref)[n] - v(vref)[0]) * 1e6
  let span = v(vdd)[n] - v(vdd)[0]
  let lowest = vecmin(v(vref))
  let highest = vecmax(v(vref))
  let least = vecmin(v(vdd) - v(vbpp))
  set {{ side }}_change = "$&change"
  set {{ side }}_span = "$&span"
  set {{ side }}_lowest = "$&lowest"
  set {{ side }}_highest = "$&highest"
  set {{ side }}_least = "$&least"
end
{% endfor %}

* slope between the two ends (the changes are in uV, to keep their digits through the
* variables), and the guard over both sweeps
let line_mv_per_v = ($up_change - $down_change) / ($up_span - $down_span) / 1000
let lowest = $up_lowest
if $down_lowest lt lowest
  let lowest = $down_lowest
end
let highest = $up_highest
if $down_highest gt highest
  let highest = $down_highest
end
let least = $up_least
if $down_least lt least
  let least = $down_least
end
echo "line: vref $&lowest to $&highest V, vdd - vbpp at least $&least V"
if (least gt {{ headroom }}) & (lowest gt {{ guard_low }}) & (highest lt {{ guard_high }}) & $reached_text
  echo "line_mv_per_v = $&line_mv_per_v"
else
  {{ m.stuck("line") }}
end
.endc

.end
