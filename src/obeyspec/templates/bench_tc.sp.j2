* tc bench of {{ cell }}, box TC from {{ temp_min }} to {{ temp_max }} C, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply and the cell
Vdd vdd 0 DC {vdd}
{{ dut }}

{{ m.start(nodes) }}

.control
set num_threads=1
* sweep out of {{ temp_nominal }} C both ways, each point starting from the last, for convergence as in the
* walk of the other benches
dc temp {{ temp_nominal }} {{ temp_max }} 1
let hot_top = vecmax(v(vref))
let hot_bottom = vecmin(v(vref))
let hot_headroom = vecmin(v(vdd) - v(vbpp))
let nominal = v(vref)[0]
set nominal_text = "$&nominal"
set hot_text = "$&hot_top $&hot_bottom $&hot_headroom"
dc temp {{ temp_nominal }} {{ temp_min }} -1
let top = vecmax(v(vref))
let bottom = vecmin(v(vref))
let headroom = vecmin(v(vdd) - v(vbpp))
let hot = vector(3)
compose hot values $hot_text
if hot[0] gt top
  let top = hot[0]
end
if hot[1] lt bottom
  let bottom = hot[1]
end
if hot[2] lt headroom
  let headroom = hot[2]
end
let nominal = $nominal_text
let tc_ppm = (top - bottom) / (nominal * {{ temp_span }}) * 1e6
echo "tc: vref $&bottom to $&top V, $&nominal V at {{ temp_nominal }} C, vdd - vbpp at least $&headroom V"
if (headroom gt {{ headroom }}) & (bottom gt {{ guard_low }}) & (top lt {{ guard_high }})
  echo "tc_ppm = $&tc_ppm"
else
  {{ m.stuck("tc", walked=False) }}
end
.endc

.end
