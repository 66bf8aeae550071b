# written by python tests/cases/bench_figures.py f39e88f tests/cases/bench_figures.toml: each bench's figures at one condition on the schematic, from the decks of commit f39e88f

[ref_pmu.op]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
idd_ua = 11.3728
vref = 0.601597

[ref_pmu.tc]
corner = "typ"
temp = 27
vdd = 3.3
params = ""
tc_ppm = 8.88848

[ref_pmu.psrr]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
psrr_db = 79.6847

[ref_pmu.line]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
line_mv_per_v = -0.000147294

[ref_pmu.noise]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
vn_uvrms = 20.783

[ref_pmu.loop]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
loop_gain_db = 44.9123
phase_margin_deg = 66.6661
unity_hz = 200366.0

[ref_pmu.startup]
corner = "slow"
temp = -40
vdd = 3.0
params = "ramp=1u hold=1"
settle_us = 35.6794

[ref_sensor.op]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
idd_ua = 4.50254
vref = 0.597791

[ref_sensor.tc]
corner = "typ"
temp = 27
vdd = 3.3
params = ""
tc_ppm = 7.51559

[ref_sensor.psrr]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
psrr_db = 76.2778

[ref_sensor.line]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
line_mv_per_v = 0.000534053

[ref_sensor.noise]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
vn_uvrms = 24.1059

[ref_sensor.loop]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
loop_gain_db = 40.8822
phase_margin_deg = 73.4415
unity_hz = 150316.0

[ref_sensor.startup]
corner = "slow"
temp = -40
vdd = 3.0
params = "ramp=1u hold=1"
settle_us = 53.6734
