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
tc_ppm = 8.8885

[ref_pmu.psrr]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
psrr_db = 79.6487

[ref_pmu.line]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
line_mv_per_v = -0.000124609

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
loop_gain_db = 44.9116
phase_margin_deg = 66.6682
unity_hz = 200347.0

[ref_pmu.startup]
corner = "slow"
temp = -40
vdd = 3.0
params = "ramp=1u hold=1"
settle_us = 31.6837

[ref_sensor.op]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
idd_ua = 4.50258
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
psrr_db = 76.2609

[ref_sensor.line]
corner = "slow"
temp = -40
vdd = 3.0
params = ""
line_mv_per_v = 0.000488642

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
loop_gain_db = 40.8821
phase_margin_deg = 73.4422
unity_hz = 150312.0

[ref_sensor.startup]
corner = "slow"
temp = -40
vdd = 3.0
params = "ramp=1u hold=1"
settle_us = 56.7645
