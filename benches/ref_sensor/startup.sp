* startup bench of ref_sensor, settle time after a supply ramp from 0 V, written by obeyspec size ref --spec specs/sensor.toml --ratio 8; run it again rather than editing this file
* supply ramp from 0 V in {ramp}; the DC value serves the operating point
Vdd vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Xdut vdd 0 vref vbp vbpp ref_sensor

* with hold = 1, a bench switch holds vbp at vdd until the ramp ends (open at the operating
* point); it lets go over 1 us, since a faster release stalled the HBT model's time step
* (at 1 ns always, and at 100 ns at 125 C once the kick had lifted vo1 during the hold)
Shold vdd vbp hold 0 holdswitch
Vhold hold 0 DC 0 PWL(0 {hold} {ramp} {hold} {ramp + 1u} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e14

* the ramp time, read back in .control
Vramp ramp_time 0 DC {ramp}
Rramp ramp_time 0 1k

* start from the intended operating point; the walk below moves these values, and shunts
* of 10 Tohm on every node keep the matrix from going singular at the models' inner nodes
.option rshunt=1e13
.param start_vbp={vdd - 1.5285} start_vbt={vdd - 1.5285} start_vbc={vdd - 2.2594} start_vbpp={vdd - 1.8880} start_vo1=0.7929 start_d1=0.7879 start_tail=1.2170 start_va=0.5612 start_vb=0.5612 start_vq2=0.5062 start_vref=0.6016
.nodeset v(vbp)={start_vbp} v(xdut.vbt)={start_vbt} v(xdut.vbc)={start_vbc} v(vbpp)={start_vbpp} v(xdut.vo1)={start_vo1} v(xdut.d1)={start_d1} v(xdut.tail)={start_tail} v(xdut.va)={start_va} v(xdut.vb)={start_vb} v(xdut.vq2)={start_vq2} v(vref)={start_vref}

* Integrate by Gear's method with a relative tolerance of 1e-4 and an absolute current
* tolerance of 10 fA, because with the trapezoidal rule and the defaults the HBT model's time
* step stalled where the hold lets go at 125 C after a 1 ms ramp. Where both settings
* converge they agree within 2 us of settle time.
.option method=gear reltol=1e-4 abstol=1e-14

.control
set num_threads=1

* operating point of this sample at the final supply and this temperature, the hold
* switch open, from the walk's last step
* Walk the operating point from 27 C to this temperature, each step starting from the last.
* The startup_sweep bench finds one equilibrium, so the walk avoids no false state. It is
* kept for convergence, because points found straight from the 27 C values failed to
* converge in 2 of 40 samples of the sensor reference at typ, -40 C, 3.6 V.
if $temp ne 27
  let step = ($temp - 27) / 20
  dc temp 27 $temp $&step
  let last = length(v(vref)) - 1
else
  * two points, since ngspice will not index the vectors of a one-point sweep
  dc temp 27 28 1
  let last = 0
end
* confirm the diode current before any figure
let vref = v(vref)[last]
let headroom = v(vdd)[last] - v(vbpp)[last]
echo "startup: vref $&vref V, vdd - vbpp $&headroom V"
let running = (headroom gt 0.805) & (vref gt 0.5) & (vref lt 0.7)
set running_text = "$&running"
let ramp = v(ramp_time)[last]
set operating_text = "$&vref $&ramp $&running"

* ramp the supply; the transient's own operating point, with vdd at 0 V, puts every node
* at 0 V (uic would do the same, but the HBT model fails its first step from it)
let stop = ramp + 0.0003
let most = stop / 4000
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
  echo "startup: vdd - vbpp at 0.805 V or less (no diode current), or vref outside 0.5 to 0.7 V, so no figure is printed"
else
  if (k ge last) | (end_headroom le 0.805)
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
