* startup_cycle bench of {{ cell }}, settle time after a power cycle, written by {{ command }}; run it again rather than editing this file
{% import "bench_macros.j2" as m with context %}
* The supply ramps from 0 V in {ramp} and stays at {vdd} for {{ powered }} s, the start-up row's
* limit, so that a cell which meets that row has settled. It then falls to 0 V in {{ fall }} s,
* stays at 0 V for {toff} and ramps back in {ramp}. The DC value serves the operating point.
.param fall_at={ramp + {{ powered }}}
.param back_at={fall_at + {{ fall }} + toff + ramp}
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd} {fall_at} {vdd} {fall_at + {{ fall }}} 0
+ {fall_at + {{ fall }} + toff} 0 {back_at} {vdd})
{{ dut }}

* the fall's start and the return's end, read back in .control
Vfall fall_time 0 DC {fall_at}
Rfall fall_time 0 1k
Vback back_time 0 DC {back_at}
Rback back_time 0 1k

{{ m.start(nodes) }}

* Gear's method and tolerances as in the startup bench
.option method=gear reltol=1e-4 abstol=1e-14

.control
set num_threads=1

* operating point of this sample at the final supply and this temperature, from the walk
{{ m.walk() }}
{{ m.guard("startup_cycle", "[last]") }}
let fall = v(fall_time)[last]
let back = v(back_time)[last]
set operating_text = "$&vref $&fall $&back $&running"

* start from 0 V as the startup bench does, with every node at 0 V, then cycle the supply
let stop = back + {{ window }}
* the longest time step, as in the startup bench
let most = stop / {{ points }}
option klu
tran 1n $&stop 0 $&most

* the first start must have settled into the band before the fall
let operating = vector(4)
compose operating values $operating_text
let vop = operating[0]
let fall = operating[1]
let back = operating[2]
let marked = (time lt fall) * (vector(length(time)) + 1)
let held = v(vref)[vecmax(marked) - 1]
let settled = abs(held - vop) le {{ band }} * vop
echo "startup_cycle: vref $&held V when the supply falls, against $&vop V from the walk"

* the last time after the return at which vref lies outside the {{ band_pct }} % band
{{ m.settle("startup_cycle", "back", "(operating[3] = 0) | (settled = 0)") }}
.endc

.end
