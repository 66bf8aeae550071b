{% macro start(nodes) -%}
* start from the intended operating point; the walk below moves these values, and shunts
* of 10 Tohm on every node keep the matrix from going singular at the models' inner nodes
.option rshunt=1e13
.param {% for name, node, value in nodes %}{{ name }}={{ value }}{{ " " if not loop.last }}{% endfor %}

.nodeset {% for name, node, value in nodes %}v({{ node }})={{ "{" }}{{ name }}{{ "}" }}{{ " " if not loop.last }}{% endfor %}
{%- endmacro %}

{% macro walk() -%}
* walk the operating point from 27 C to this temperature, each step starting from the last,
* since a point found from the 27 C values at -40 C can land in the dead zone
if $temp ne 27
  let step = ($temp - 27) / 20
  dc temp 27 $temp $&step
  let last = length(v(vref)) - 1
else
  * two points, since ngspice will not index the vectors of a one-point sweep
  dc temp 27 28 1
  let last = 0
end
{%- endmacro %}

{% macro restart(nodes) -%}
* start the analysis below from where the walk ended
{% for name, node, value in nodes %}
let walked = v({{ node }})[last]
alterparam {{ name }} = $&walked
{% endfor %}
reset
{%- endmacro %}

{% macro guard(bench, at="") -%}
* confirm the diode current before any figure
let vref = v(vref){{ at }}
let headroom = v(vdd){{ at }} - v(vbpp){{ at }}
echo "{{ bench }}: vref $&vref V, vdd - vbpp $&headroom V"
let running = (headroom gt 0.5) & (vref gt {{ guard_low }}) & (vref lt {{ guard_high }})
set running_text = "$&running"
{%- endmacro %}

{% macro recall() -%}
* the guard's verdict, kept across the plot that the analysis opened
let running = $running_text
{%- endmacro %}

{% macro stuck(bench) -%}
echo "{{ bench }}: no diode current, or vref outside {{ guard_low }} to {{ guard_high }} V, so no figure is printed"
{%- endmacro %}
