* noise bench of {{ cell }}, output noise from {{ noise_low }} to {{ noise_high }} Hz, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* supply, the noise analysis's input source, and the cell
Vdd vdd 0 DC {vdd} AC 1
{{ dut }}

{{ m.start(nodes) }}

{{ m.fine_gmin() }}

.control
set num_threads=1
{{ m.walk() }}

{{ m.restart() }}
op
{{ m.guard("noise") }}
* integrate the output noise; the totals land in the second plot of the analysis
noise v(vref) Vdd dec 40 {{ noise_low }} {{ noise_high }}
{{ m.recall() }}
let vn_uvrms = onoise_total * 1e6
if running
  echo "vn_uvrms = $&vn_uvrms"
else
  {{ m.stuck("noise") }}
end
.endc

.end
