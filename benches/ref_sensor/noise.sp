* noise bench of ref_sensor, output noise from 0.1 to 10 Hz, written by obeyspec size ref --spec specs/sensor.toml --ratio 8; run it again rather than editing this file
* supply, the noise analysis's input source, and the cell
Vdd vdd 0 DC {vdd} AC 1
Xdut vdd 0 vref vbp vbpp ref_sensor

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

* Put 100 fS across every junction, not the default 1 pS, because at slow, -40 C, 3.0 V the
* tail filter's PMOS barely conducts and the default's picoamperes set its gate. The sensor's
* loop bench read 44.1 dB and 45.8 degrees there on one convergence path and 40.0 dB and 65.2
* degrees on another, and 40.0 dB and 65.2 degrees on both with 100 fS. With 1 pS the pmu
* reference's line bench at typ, 125 C also fell back to ngspice's transient operating point
* once the resistors moved into their row cell and ran for more than 9 minutes. With 1 fS its
* psrr bench at slow, 125 C, 3.0 V did not converge within 100 s.
.option gmin=1e-13

.control
set num_threads=1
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

* go on from the walk's last point, which the circuit keeps
* Do not set the nodeset to that point and reset: the solve then starts again from the
* nodeset's nodes alone. After rc extraction the other pieces of those nets started at
* 0 V, and pmu's psrr and noise benches at slow, 125 C, 3.0 V ran for more than 600 s in
* gmin stepping. Without the reset the psrr bench found its point there in 19 s, and on
* the schematic the figures stayed within 1e-4.
op
* confirm the diode current, and that the walk reached this temperature, before any figure
let vref = v(vref)
let headroom = v(vdd) - v(vbpp)
echo "noise: vref $&vref V, vdd - vbpp $&headroom V"
let running = (headroom gt 0.806) & (vref gt 0.5) & (vref lt 0.7) & $reached_text
* the operating point found after the walk must be the walk's own, not another state
let walked = $walked_text
let running = running & (abs(vref - walked) le 0.002 * walked)
set running_text = "$&running"
* integrate the output noise; the totals land in the second plot of the analysis
noise v(vref) Vdd dec 40 0.1 10
* the guard's verdict, kept across the plot that the analysis opened
let running = $running_text
let vn_uvrms = onoise_total * 1e6
if running
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "noise: vdd - vbpp at 0.806 V or less (no diode current), vref outside 0.5 to 0.7 V, or an operating point that the walk to this temperature did not find, so no figure is printed"
end
.endc

.end
