* dvbe_density: dVbe error of the 1:8 array against the current per unit device
* A study deck, not a signoff bench. make study-density prepends the kit's
* cornerHBT section and the array's netlist, then runs it at 27 and 125 C.

Xdut va vq2 0 hbt_array
Iq1 0 va DC 1u
Iq2 0 vq2 DC 1u
Bvt vt 0 V={1.380649e-23 * (temper + 273.15) / 1.602176634e-19}

.control
set num_threads=1
* M = 25 devices in Q1 and 200 in Q2, so a unit device carries I/25 in Q1
let m = 25
let per_device = vector(4)
let per_device[0] = 4e-9
let per_device[1] = 40e-9
let per_device[2] = 400e-9
let per_device[3] = 4e-6
foreach t 27 125
  set temp = $t
  let k = 0
  while k < 4
    let itot = per_device[k] * m
    alter Iq1 dc = itot
    alter Iq2 dc = itot
    op
    let dvbe = v(va) - v(vq2)
    let err = abs(dvbe / (v(vt) * ln(8)) - 1) * 100
    let ina = per_device[k] * 1e9
    let vbe1 = v(va)
    if v(va) > 0.2 and v(va) < 1.0 and v(vq2) > 0.2 and v(vq2) < 1.0
      echo "density: T = $t C, Q1 device at $&ina nA, vbe_q1 = $&vbe1 V, dvbe_err_pct = $&err"
    else
      echo "density: T = $t C, Q1 device at $&ina nA, a unit is outside 0.2 to 1.0 V, no figure"
    end
    let k = k + 1
  end
end
.endc

.end
