* tc bench of {{ cell }}, box TC from -40 to 125 C, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply and the cell
Vdd vdd 0 DC {vdd}
{{ dut }}

{{ m.start(nodes) }}

.control
set num_threads=1
* sweep out of 27 C both ways, each point starting from the last, for convergence as in the
* walk of the other benches
dc temp 27 125 1
let hot_top = vecmax(v(vref))
let hot_bottom = vecmin(v(vref))
let hot_headroom = vecmin(v(vdd) - v(vbpp))
let vref27 = v(vref)[0]
set vref27_text = "$&vref27"
set hot_text = "$&hot_top $&hot_bottom $&hot_headroom"
dc temp 27 -40 -1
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
let vref27 = $vref27_text
let tc_ppm = (top - bottom) / (vref27 * 165) * 1e6
echo "tc: vref $&bottom to $&top V, $&vref27 V at 27 C, vdd - vbpp at least $&headroom V"
if (headroom gt 0.5) & (bottom gt 0.5) & (top lt 0.7)
  echo "tc_ppm = $&tc_ppm"
else
  {{ m.stuck("tc") }}
end
.endc

.end
