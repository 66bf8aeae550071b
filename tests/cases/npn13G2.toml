# written by obeyspec characterise npn13G2 --ic 1u --temps -40:125:15; run it again rather than editing this file
# Vbe(T) = VG0 - (VG0 - Vbe0) T/T0 - eta VT ln(T/T0) of the Q1 unit at the constant collector current ic
# dVbe(T) = (n0 + n1 (T - T0)) VT ln ratio of the 1:ratio pair at equal collector currents
# slopes are taken at T0 and constant current; residuals are the largest of each fit
# the fit is of the junctions alone: each simulated point is given back the collector-substrate
# leakage of the kit's card, whose terms each corner's leakage table holds (A, eV, C); the
# balancing leakage table holds the same terms for the device of nx emitters that balances
# Q2's leakage on va

[inputs]
device = "npn13G2"
kit = "ihp-sg13g2"
hbt_models_sha256 = "7f2e1c6107e188f9f1b54f9795d993368193128b344f7f21b06444b290b85ef4"
ic_a = 1e-06
devices = 1
device_current_a = 1e-06
ratio = 8
t0_k = 300.15
temps_c = [-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]
corners = ["typ", "fast", "slow"]

[corner.typ]
section = "hbt_typ"
vg0_v = 0.9811084
eta = 4.13661
vbe0_v = 0.6654048
vbe_slope_mv_per_k = -1.40828
n0 = 1.0236872
n1_per_k = 1.70022e-04
dvbe_slope_uv_per_k = 192.5815
vbe_residual_mv = 0.0557
dvbe_residual_mv = 0.0026
vbe_v = [0.756926, 0.736919, 0.716625, 0.69605, 0.675204, 0.654093, 0.632724, 0.611101, 0.58923, 0.567115, 0.544759, 0.522167]
dvbe_v = [0.042295, 0.0451281, 0.0479752, 0.0508361, 0.053711, 0.0565998, 0.0595026, 0.0624193, 0.0653503, 0.0682959, 0.0712587, 0.0742476]

[corner.typ.leakage]
ibcip = 7.57858e-16
ncip = 1
ibcnp = 1.25e-15
ncnp = 1.5
eais = 1.12
eans = 1.12
xii = 3.3
xin = 3.3
tnom = 27

[corner.typ.balancing_leakage]
nx = 10
ibcip = 3.79829e-15
ncip = 1
ibcnp = 1.25e-14
ncnp = 1.5
eais = 1.12
eans = 1.12
xii = 3.3
xin = 3.3
tnom = 27

[corner.fast]
section = "hbt_bcs"
vg0_v = 0.9807496
eta = 4.16211
vbe0_v = 0.6592810
vbe_slope_mv_per_k = -1.42969
n0 = 1.0235472
n1_per_k = 1.70549e-04
dvbe_slope_uv_per_k = 192.5848
vbe_residual_mv = 0.0563
dvbe_residual_mv = 0.0020
vbe_v = [0.752219, 0.731898, 0.711287, 0.690395, 0.66923, 0.647798, 0.626106, 0.604159, 0.581962, 0.55952, 0.536836, 0.513913]
dvbe_v = [0.0422871, 0.0451204, 0.0479676, 0.0508287, 0.0537037, 0.0565926, 0.0594955, 0.0624123, 0.0653433, 0.0682891, 0.0712519, 0.0742409]

[corner.fast.leakage]
ibcip = 7.57858e-16
ncip = 1
ibcnp = 1.25e-15
ncnp = 1.5
eais = 1.12
eans = 1.12
xii = 3.3
xin = 3.3
tnom = 27

[corner.fast.balancing_leakage]
nx = 10
ibcip = 3.79829e-15
ncip = 1
ibcnp = 1.25e-14
ncnp = 1.5
eais = 1.12
eans = 1.12
xii = 3.3
xin = 3.3
tnom = 27

[corner.slow]
section = "hbt_wcs"
vg0_v = 0.9815399
eta = 4.10463
vbe0_v = 0.6733816
vbe_slope_mv_per_k = -1.38039
n0 = 1.0238309
n1_per_k = 1.69505e-04
dvbe_slope_uv_per_k = 192.5795
vbe_residual_mv = 0.0550
dvbe_residual_mv = 0.0031
vbe_v = [0.763055, 0.743459, 0.723577, 0.703416, 0.682987, 0.662294, 0.641344, 0.620143, 0.598696, 0.577008, 0.555081, 0.532918]
dvbe_v = [0.042303, 0.045136, 0.0479829, 0.0508437, 0.0537185, 0.0566072, 0.0595099, 0.0624266, 0.0653575, 0.0683031, 0.0712658, 0.0742546]

[corner.slow.leakage]
ibcip = 7.57858e-16
ncip = 1
ibcnp = 1.25e-15
ncnp = 1.5
eais = 1.12
eans = 1.12
xii = 3.3
xin = 3.3
tnom = 27

[corner.slow.balancing_leakage]
nx = 10
ibcip = 3.79829e-15
ncip = 1
ibcnp = 1.25e-14
ncnp = 1.5
eais = 1.12
eans = 1.12
xii = 3.3
xin = 3.3
tnom = 27
