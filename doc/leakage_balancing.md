<!-- written by obeyspec balancing ref_pmu ref_sensor; run it again rather than editing this file -->

Box TC (ppm/C) at the nominal supply over the specification's temperatures, on the drawn resistors, with each count of balancing devices on va: ngspice on the schematic and the core model.

ref_pmu (size ref draws 75)

| devices | typ ngspice | typ model | slow ngspice | slow model | fast ngspice | fast model | worst ngspice |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 8.2 | 8.9 | 25.2 | 27.5 | 14.1 | 13.8 | 25.2 |
| 75 | 8.6 | 8.1 | 17.0 | 19.4 | 16.3 | 15.7 | 17.0 |
| 175 | 16.6 | 15.3 | 13.3 | 14.3 | 24.4 | 23.3 | 24.4 |

ref_sensor (size ref draws 125)

| devices | typ ngspice | typ model | slow ngspice | slow model | fast ngspice | fast model | worst ngspice |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 37.8 | 40.1 | 60.2 | 62.6 | 27.4 | 29.9 | 60.2 |
| 125 | 6.6 | 7.1 | 21.6 | 24.5 | 13.2 | 12.8 | 21.6 |
| 175 | 18.7 | 16.2 | 16.5 | 17.0 | 26.2 | 23.4 | 26.2 |
