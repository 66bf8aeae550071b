* psrr bench of {{ cell }}, 1 V of ripple on vdd at {{ psrr_hz }} Hz and no load on vref, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply with the ripple, and the cell
Vdd vdd 0 DC {vdd} AC 1
{{ dut }}

{{ m.start(nodes) }}

{{ m.fine_gmin() }}

.control
set num_threads=1
{{ m.walk() }}

{{ m.restart() }}
op
{{ m.guard("psrr") }}
ac lin 1 {{ psrr_hz }} {{ psrr_hz }}
{{ m.recall() }}
let psrr_db = -db(v(vref))
if running
  echo "psrr_db = $&psrr_db"
else
  {{ m.stuck("psrr") }}
end
.endc

.end
