* {{ device }} at {{ corner }} ({{ section }}), a unit of {{ devices }} device{{ 's' if devices > 1 else '' }}: Vbe of Q1 and dVbe of a 1:{{ ratio }} pair, written by {{ command }}
.lib {{ library }} {{ section }}

* Each unit's base follows its collector through a unity-gain source, so that the
* current source sets the collector current alone and VCB stays at 0.

* Q1, one unit
Iq1 0 c1 {{ ic }}
Eq1 b1 0 c1 0 1
{% for index in range(devices) %}
XQ1_{{ index }} c1 b1 0 0 {{ device }} Nx=1
{% endfor %}

* Q2, {{ ratio }} units at the same current
Iq2 0 c2 {{ ic }}
Eq2 b2 0 c2 0 1
{% for index in range(devices * ratio) %}
XQ2_{{ index }} c2 b2 0 0 {{ device }} Nx=1
{% endfor %}

.control
set num_threads=1
let k = 0
foreach celsius {{ temps | join(' ') }}
  option temp=$celsius
  op
  let vbe = v(c1)
  let dvbe = v(c1) - v(c2)
  echo "temp_$&k = $celsius"
  echo "vbe_$&k = $&vbe"
  echo "dvbe_$&k = $&dvbe"
  let k = k + 1
end
.endc

.end
