* tc bench of ref_pmu, box TC from -40 to 125 C, written by obeyspec size ref --spec specs/pmu.toml --ratio 8; run it again rather than editing this file
* supply and the cell
Vdd vdd 0 DC {vdd}
Xdut vdd 0 vref vbp vbpp ref_pmu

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
.param start_vbp={vdd - 1.5537} start_vbt={vdd - 1.5537} start_vbc={vdd - 2.2857} start_vbpp={vdd - 1.8863} start_vo1=0.7910 start_d1=0.7839 start_tail=1.3046 start_va=0.5872 start_vb=0.5872 start_vq2=0.5321 start_vref=0.5996
.nodeset v(vbp)={start_vbp} v(xdut.vbt)={start_vbt} v(xdut.vbc)={start_vbc} v(vbpp)={start_vbpp} v(xdut.vo1)={start_vo1} v(xdut.d1)={start_d1} v(xdut.tail)={start_tail} v(xdut.va)={start_va} v(xdut.vb)={start_vb} v(xdut.vq2)={start_vq2} v(vref)={start_vref}

.control
set num_threads=1
* sweep out of 27 C both ways, each point starting from the last, for convergence as in the
* walk of the other benches
dc temp 27 125 1
let hot_top = vecmax(v(vref))
let hot_bottom = vecmin(v(vref))
let hot_headroom = vecmin(v(vdd) - v(vbpp))
let nominal = v(vref)[0]
set nominal_text = "$&nominal"
set hot_text = "$&hot_top $&hot_bottom $&hot_headroom"
dc temp 27 -40 -1
let top = vecmax(v(vref))
let bottom = vecmin(v(vref))
let headroom = vecmin(v(vdd) - v(vbpp))
let hot = vector(3)
compose hot values $hot_text
if hot[0] gt top
  let top = hot[0]
end
if hot[1] lt bottom
  let bottom = hot[1]
end
if hot[2] lt headroom
  let headroom = hot[2]
end
let nominal = $nominal_text
let tc_ppm = (top - bottom) / (nominal * 165) * 1e6
echo "tc: vref $&bottom to $&top V, $&nominal V at 27 C, vdd - vbpp at least $&headroom V"
if (headroom gt 0.805) & (bottom gt 0.5) & (top lt 0.7)
  echo "tc_ppm = $&tc_ppm"
else
  echo "tc: vdd - vbpp at 0.805 V or less (no diode current), or vref outside 0.5 to 0.7 V, so no figure is printed"
end
.endc

.end
