<!-- written by obeyspec balancing ref_pmu ref_sensor; run it again rather than editing this file -->

Box TC (ppm/C) at the nominal supply over the specification's temperatures, on the drawn resistors, with each count of balancing devices on va: ngspice on the schematic and the core model.

ref_pmu (size ref draws 15)

| devices | typ ngspice | typ model | slow ngspice | slow model | fast ngspice | fast model | worst ngspice |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 8.2 | 8.9 | 25.2 | 27.5 | 14.1 | 13.8 | 25.2 |
| 15 | 8.9 | 8.2 | 16.4 | 19.1 | 16.6 | 15.9 | 16.6 |
| 34 | 17.3 | 15.4 | 13.2 | 14.3 | 25.1 | 23.4 | 25.1 |

ref_sensor (size ref draws 25)

| devices | typ ngspice | typ model | slow ngspice | slow model | fast ngspice | fast model | worst ngspice |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 37.8 | 40.1 | 60.2 | 62.6 | 27.4 | 29.9 | 60.2 |
| 25 | 7.5 | 7.1 | 18.9 | 23.2 | 15.3 | 13.3 | 18.9 |
| 34 | 20.6 | 16.5 | 16.1 | 16.9 | 27.9 | 23.7 | 27.9 |
