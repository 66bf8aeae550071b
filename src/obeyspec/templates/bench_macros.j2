{% macro start(nodes) -%}
* start from the intended operating point; the walk below moves these values, and shunts
* of 10 Tohm on every node keep the matrix from going singular at the models' inner nodes
.option rshunt=1e13
* An npn13G2 that is off, as every balancing device is, gives the HBT model NaN on the first
* Newton step of an operating point found from scratch, so ngspice goes on to gmin stepping.
* With its default factor of 10 between steps, the first two points of the sensor's TC sweep
* at slow, 3.6 V took 108 s; with a factor of 2 they took 2.7 s and gave vref within 20 nV.
* Over every run of the sensor's op, tc, psrr, startup, line and noise benches the figures
* with the factor of 2 lay within 1e-4 of those with 10. The time does not follow the factor
* in any order: one psrr run of the sensor took 170 s with 2 and 3 to 4 s with 1.5, 3 and 5.
.option gminfactor=2
.param {% for name, node, value in nodes %}{{ name }}={{ value }}{{ " " if not loop.last }}{% endfor %}

.nodeset {% for name, node, value in nodes %}v({{ node }})={{ "{" }}{{ name }}{{ "}" }}{{ " " if not loop.last }}{% endfor %}
{%- endmacro %}

{% macro fine_gmin() -%}
* Put 100 fS across every junction, not the default 1 pS, because at slow, -40 C, 3.0 V the
* tail filter's PMOS barely conducts and the default's picoamperes set its gate. The sensor's
* loop bench read 44.1 dB and 45.8 degrees there on one convergence path and 40.0 dB and 65.2
* degrees on another, and 40.0 dB and 65.2 degrees on both with 100 fS. With 1 pS the pmu
* reference's line bench at typ, 125 C also fell back to ngspice's transient operating point
* once the resistors moved into their row cell and ran for more than 9 minutes. With 1 fS its
* psrr bench at slow, 125 C, 3.0 V did not converge within 100 s.
.option gmin=1e-13
{%- endmacro %}

{% macro walk() -%}
* Walk the operating point from {{ temp_nominal }} C to this temperature, each step starting from the last.
* The startup_sweep bench finds one equilibrium, so the walk avoids no false state. It is
* kept for convergence, because points found straight from the 27 C values failed to
* converge in 2 of 40 samples of the sensor reference at typ, -40 C, 3.6 V.
* The sweep ends a thousandth of a step beyond this temperature, because ngspice drops a
* sweep's last point where the sum of the steps passes the end by rounding: the walk from
* 27 C to -40 C in steps of -3.35 C ended at -36.65 C, one step short.
if $temp ne {{ temp_nominal }}
  let step = ($temp - {{ temp_nominal }}) / 20
  let beyond = $temp + step / 1000
  dc temp {{ temp_nominal }} $&beyond $&step
  let last = length(v(vref)) - 1
else
  * two points, since ngspice will not index the vectors of a one-point sweep
  dc temp {{ temp_nominal }} {{ temp_next }} 1
  let last = 0
end
* the walk's last point must lie at this temperature, and the guard below holds every
* figure to it
let walk_temps = "temp-sweep"
let walk_end = walk_temps[last]
let walked = v(vref)[last]
let reached = abs(walk_end - ($temp)) lt 1e-6
echo "walk: ends at $&walk_end C with vref $&walked V"
set reached_text = "$&reached"
set walked_text = "$&walked"
{%- endmacro %}

{% macro restart() -%}
* go on from the walk's last point, which the circuit keeps
* Do not set the nodeset to that point and reset: the solve then starts again from the
* nodeset's nodes alone. After rc extraction the other pieces of those nets started at
* 0 V, and pmu's psrr and noise benches at slow, 125 C, 3.0 V ran for more than 600 s in
* gmin stepping. Without the reset the psrr bench found its point there in 19 s, and on
* the schematic the figures stayed within 1e-4.
{%- endmacro %}

{% macro guard(bench, at="") -%}
* confirm the diode current, and that the walk reached this temperature, before any figure
let vref = v(vref){{ at }}
let headroom = v(vdd){{ at }} - v(vbpp){{ at }}
echo "{{ bench }}: vref $&vref V, vdd - vbpp $&headroom V"
let running = (headroom gt {{ headroom }}) & (vref gt {{ guard_low }}) & (vref lt {{ guard_high }}) & $reached_text
{% if not at %}
* the operating point found after the walk must be the walk's own, not another state
let walked = $walked_text
let running = running & (abs(vref - walked) le {{ repeat }} * walked)
{% endif %}
set running_text = "$&running"
{%- endmacro %}

{% macro recall() -%}
* the guard's verdict, kept across the plot that the analysis opened
let running = $running_text
{%- endmacro %}

{% macro stuck(bench, walked=True) -%}
{% set found = ", or an operating point that the walk to this temperature did not find" if walked else "" %}
echo "{{ bench }}: vdd - vbpp at {{ headroom }} V or less (no diode current), {{ "" if walked else "or " }}vref outside {{ guard_low }} to {{ guard_high }} V{{ found }}, so no figure is printed"
{%- endmacro %}

{% macro settle(bench, start, stopped) -%}
{#- the settle time after the time named by start, around vop, unless stopped holds #}
let band = {{ band }} * vop
let t = time
let vr = v(vref)
let last = length(t) - 1
let flagged = (t ge {{ start }}) & (abs(vr - vop) gt band)
let marked = flagged * (vector(length(t)) + 1)
let k = vecmax(marked) - 1
let end_headroom = v(vdd)[last] - v(vbpp)[last]
let end_vref = vr[last]
echo "{{ bench }}: operating vref $&vop V, at the end vref $&end_vref V and vdd - vbpp $&end_headroom V"
if {{ stopped }}
  {{ stuck(bench) }}
else
  if (k ge last) | (end_headroom le {{ headroom }})
    echo "{{ bench }}: vref is outside the {{ band_pct }} % band or the diode carries no current when the run ends, so no figure is printed"
  else
    if k lt 0
      let settle_us = 0
    else
      * interpolate to the band's edge between the last point outside and the next
      let before = vr[k] - vop
      let after = vr[k + 1] - vop
      let edge = band
      if before lt 0
        let edge = -band
      end
      let crossing = t[k] + (edge - before) / (after - before) * (t[k + 1] - t[k])
      let settle_us = (crossing - {{ start }}) * 1e6
    end
    echo "settle_us = $&settle_us"
  end
end
{%- endmacro %}
