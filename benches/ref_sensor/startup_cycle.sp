* startup_cycle bench of ref_sensor, settle time after a power cycle, written by obeyspec size ref --spec specs/sensor.toml --ratio 8; run it again rather than editing this file
* The supply ramps from 0 V in {ramp} and stays at {vdd} for 0.0001 s, the start-up row's
* limit, so that a cell which meets that row has settled. It then falls to 0 V in 1e-06 s,
* stays at 0 V for {toff} and ramps back in {ramp}. The DC value serves the operating point.
.param fall_at={ramp + 0.0001}
.param back_at={fall_at + 1e-06 + toff + ramp}
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd} {fall_at} {vdd} {fall_at + 1e-06} 0
+ {fall_at + 1e-06 + toff} 0 {back_at} {vdd})
Xdut vdd 0 vref vbp vbpp ref_sensor

* the fall's start and the return's end, read back in .control
Vfall fall_time 0 DC {fall_at}
Rfall fall_time 0 1k
Vback back_time 0 DC {back_at}
Rback back_time 0 1k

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
.param start_vbp={vdd - 1.5338} start_vbt={vdd - 1.5338} start_vbc={vdd - 2.2647} start_vbpp={vdd - 1.8880} start_vo1=0.7930 start_d1=0.7879 start_tail=1.2162 start_va=0.5611 start_vb=0.5611 start_vq2=0.5061 start_vref=0.5958
.nodeset v(vbp)={start_vbp} v(xdut.vbt)={start_vbt} v(xdut.vbc)={start_vbc} v(vbpp)={start_vbpp} v(xdut.vo1)={start_vo1} v(xdut.d1)={start_d1} v(xdut.tail)={start_tail} v(xdut.va)={start_va} v(xdut.vb)={start_vb} v(xdut.vq2)={start_vq2} v(vref)={start_vref}

* Gear's method and tolerances as in the startup bench
.option method=gear reltol=1e-4 abstol=1e-14

.control
set num_threads=1

* operating point of this sample at the final supply and this temperature, from the walk
* Walk the operating point from 27 C to this temperature, each step starting from the last.
* The startup_sweep bench finds one equilibrium, so the walk avoids no false state. It is
* kept for convergence, because points found straight from the 27 C values failed to
* converge in 2 of 40 samples of the sensor reference at typ, -40 C, 3.6 V.
* The sweep ends a thousandth of a step beyond this temperature, because ngspice drops a
* sweep's last point where the sum of the steps passes the end by rounding: the walk from
* 27 C to -40 C in steps of -3.35 C ended at -36.65 C, one step short.
if $temp ne 27
  let step = ($temp - 27) / 20
  let beyond = $temp + step / 1000
  dc temp 27 $&beyond $&step
  let last = length(v(vref)) - 1
else
  * two points, since ngspice will not index the vectors of a one-point sweep
  dc temp 27 28 1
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
* confirm the diode current, and that the walk reached this temperature, before any figure
let vref = v(vref)[last]
let headroom = v(vdd)[last] - v(vbpp)[last]
echo "startup_cycle: vref $&vref V, vdd - vbpp $&headroom V"
let running = (headroom gt 0.806) & (vref gt 0.5) & (vref lt 0.7) & $reached_text
set running_text = "$&running"
let fall = v(fall_time)[last]
let back = v(back_time)[last]
set operating_text = "$&vref $&fall $&back $&running"

* start from 0 V as the startup bench does, with every node at 0 V, then cycle the supply
let stop = back + 0.0003
* the longest time step, as in the startup bench
let most = stop / 1000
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
let settled = abs(held - vop) le 0.01 * vop
echo "startup_cycle: vref $&held V when the supply falls, against $&vop V from the walk"

* the last time after the return at which vref lies outside the 1 % band
let band = 0.01 * vop
let t = time
let vr = v(vref)
let last = length(t) - 1
let flagged = (t ge back) & (abs(vr - vop) gt band)
let marked = flagged * (vector(length(t)) + 1)
let k = vecmax(marked) - 1
let end_headroom = v(vdd)[last] - v(vbpp)[last]
let end_vref = vr[last]
echo "startup_cycle: operating vref $&vop V, at the end vref $&end_vref V and vdd - vbpp $&end_headroom V"
if (operating[3] = 0) | (settled = 0)
  echo "startup_cycle: vdd - vbpp at 0.806 V or less (no diode current), vref outside 0.5 to 0.7 V, or an operating point that the walk to this temperature did not find, so no figure is printed"
else
  if (k ge last) | (end_headroom le 0.806)
    echo "startup_cycle: vref is outside the 1 % band or the diode carries no current when the run ends, so no figure is printed"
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
      let settle_us = (crossing - back) * 1e6
    end
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
