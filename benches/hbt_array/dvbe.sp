* dvbe: dVbe of the 1:8 npn13G2 array against VT ln 8

* equal bench currents into the diode-connected units
Xdut va vq2 0 hbt_array
Iq1 0 va DC 1u
Iq2 0 vq2 DC 1u

* thermal voltage at the simulation's own temperature
Bvt vt 0 V={1.380649e-23 * (temper + 273.15) / 1.602176634e-19}

.control
set num_threads=1
op
let dvbe = v(va) - v(vq2)
let ideal = v(vt) * ln(8)
let dvbe_err_pct = abs(dvbe / ideal - 1) * 100
let dvbe_mv = dvbe * 1000
echo "dvbe: units at $&v(va) V and $&v(vq2) V, difference $&dvbe_mv mV"
* print the figure only when both units carry their current
if v(va) > 0.2 and v(va) < 1.0 and v(vq2) > 0.2 and v(vq2) < 1.0
  echo "dvbe_err_pct = $&dvbe_err_pct"
else
  echo "dvbe: a unit is outside 0.2 to 1.0 V, so no figure is printed"
end
.endc

.end
