* startup bench of ref_sensor, settle time after a supply ramp from 0 V, written by obeyspec size ref --spec specs/sensor.toml --ratio 8; run it again rather than editing this file
* supply ramp from 0 V in {ramp}; the DC value serves the operating point
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Xdut vdd 0 vref vbp vbpp ref_sensor

* with hold = 1, a bench conductance holds vbp at vdd until the ramp ends (open at the
* operating point); from the ramp's end it falls from 10 mS by a factor e every 100 ns
* Let go smoothly, not with a switch. The hold carries what the second stage and the starter
* pull from vbc, about ten times the branch current, and a switch that cut it within one
* time step stalled the HBT model's time step at fast, 125 C, after a 1 ms ramp. The fall
* has a corner every 100 ns, each a breakpoint of Vfolds, because each breakpoint restarts
* ngspice's time step; a smooth exponential let the step grow to 150 ns before vbp moved,
* and a fall by e every 50 ns stalled as the switch did. The hold follows time rather than
* a node, since a control node's entries in the rows of vdd and vbp led ngspice's solver to
* a pivot order that filled the matrix in (one run of 9 s took 395 s).
Bhold vdd vbp I = v(vdd, vbp) * ({hold} * u(time - 1p) * 1e-2 * exp(-pwl(time - {ramp}, -1, 0, 0, 0, 100n, 1, 200n, 2, 300n, 3, 400n, 4, 500n, 5, 600n, 6, 700n, 7, 800n, 8, 900n, 9, 1000n, 10, 1100n, 11, 1200n, 12, 1300n, 13, 1400n, 14, 1500n, 15, 1600n, 16, 1700n, 17, 1800n, 18, 1900n, 19, 2000n, 20, 2100n, 21, 2200n, 22, 2300n, 23, 2400n, 24, 2500n, 25, 2600n, 26, 2700n, 27, 2800n, 28)) + 1e-14)
Vfolds folds 0 DC 0 PWL(0 0 {ramp} 0
+ {ramp + 1 * 100n} 1 {ramp + 2 * 100n} 2 {ramp + 3 * 100n} 3 {ramp + 4 * 100n} 4 {ramp + 5 * 100n} 5 {ramp + 6 * 100n} 6 {ramp + 7 * 100n} 7
+ {ramp + 8 * 100n} 8 {ramp + 9 * 100n} 9 {ramp + 10 * 100n} 10 {ramp + 11 * 100n} 11 {ramp + 12 * 100n} 12 {ramp + 13 * 100n} 13 {ramp + 14 * 100n} 14
+ {ramp + 15 * 100n} 15 {ramp + 16 * 100n} 16 {ramp + 17 * 100n} 17 {ramp + 18 * 100n} 18 {ramp + 19 * 100n} 19 {ramp + 20 * 100n} 20 {ramp + 21 * 100n} 21
+ {ramp + 22 * 100n} 22 {ramp + 23 * 100n} 23 {ramp + 24 * 100n} 24 {ramp + 25 * 100n} 25 {ramp + 26 * 100n} 26 {ramp + 27 * 100n} 27 {ramp + 28 * 100n} 28)

* the ramp time, read back in .control
Vramp ramp_time 0 DC {ramp}
Rramp ramp_time 0 1k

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

* Integrate by Gear's method with a relative tolerance of 1e-4 and an absolute current
* tolerance of 10 fA, because with the trapezoidal rule and the defaults the HBT model's time
* step stalled where the hold switch of the first decks let go at 125 C after a 1 ms ramp.
* Where both settings converge they agree within 2 us of settle time.
.option method=gear reltol=1e-4 abstol=1e-14

.control
set num_threads=1

* operating point of this sample at the final supply and this temperature, the hold
* open, from the walk's last step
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
echo "startup: vref $&vref V, vdd - vbpp $&headroom V"
let running = (headroom gt 0.806) & (vref gt 0.5) & (vref lt 0.7) & $reached_text
set running_text = "$&running"
let ramp = v(ramp_time)[last]
set operating_text = "$&vref $&ramp $&running"

* ramp the supply; the transient's own operating point, with vdd at 0 V, puts every node
* at 0 V (uic would do the same, but the HBT model fails its first step from it)
let stop = ramp + 0.0003
* the longest time step, which sets the number of points (STARTUP_POINTS in benches.py)
let most = stop / 1000
* Solve the transient with KLU. Its fill-in stays low on the extracted netlist, where the
* default solver spent most of the run factoring; the walk above keeps the default solver,
* since KLU failed the first point of some walks on the schematic.
option klu
tran 1n $&stop 0 $&most

* the last time after the ramp's end at which vref lies outside the 1 % band
let operating = vector(3)
compose operating values $operating_text
let vop = operating[0]
let ramp = operating[1]
let band = 0.01 * vop
let t = time
let vr = v(vref)
let last = length(t) - 1
let flagged = (t ge ramp) & (abs(vr - vop) gt band)
let marked = flagged * (vector(length(t)) + 1)
let k = vecmax(marked) - 1
let end_headroom = v(vdd)[last] - v(vbpp)[last]
let end_vref = vr[last]
echo "startup: operating vref $&vop V, at the end vref $&end_vref V and vdd - vbpp $&end_headroom V"
if operating[2] = 0
  echo "startup: vdd - vbpp at 0.806 V or less (no diode current), vref outside 0.5 to 0.7 V, or an operating point that the walk to this temperature did not find, so no figure is printed"
else
  if (k ge last) | (end_headroom le 0.806)
    echo "startup: vref is outside the 1 % band or the diode carries no current when the run ends, so no figure is printed"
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
      let settle_us = (crossing - ramp) * 1e6
    end
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
