# written by obeyspec characterise npn13G2 --ic 1u --temps -40:125:15; run it again rather than editing this file
# Vbe(T) = VG0 - (VG0 - Vbe0) T/T0 - eta VT ln(T/T0) of the Q1 unit at the constant collector current ic
# dVbe(T) = (n0 + n1 (T - T0)) VT ln ratio of the 1:ratio pair at equal collector currents
# slopes are taken at T0 and constant current; residuals are the largest of each fit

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
vg0_v = 0.9810732
eta = 4.13803
vbe0_v = 0.6654051
vbe_slope_mv_per_k = -1.40829
n0 = 1.0236969
n1_per_k = 1.71263e-04
dvbe_slope_uv_per_k = 192.6500
vbe_residual_mv = 0.0567
dvbe_residual_mv = 0.0140
vbe_v = [0.756926, 0.736919, 0.716625, 0.69605, 0.675204, 0.654093, 0.632724, 0.611101, 0.58923, 0.567115, 0.544759, 0.522167]
dvbe_v = [0.042295, 0.0451281, 0.0479752, 0.0508361, 0.053711, 0.0565998, 0.0595026, 0.0624193, 0.0653503, 0.0682959, 0.0712587, 0.0742476]

[corner.fast]
section = "hbt_bcs"
vg0_v = 0.9807144
eta = 4.16354
vbe0_v = 0.6592813
vbe_slope_mv_per_k = -1.42969
n0 = 1.0235570
n1_per_k = 1.71789e-04
dvbe_slope_uv_per_k = 192.6533
vbe_residual_mv = 0.0574
dvbe_residual_mv = 0.0136
vbe_v = [0.752219, 0.731898, 0.711287, 0.690395, 0.66923, 0.647798, 0.626106, 0.604159, 0.581962, 0.55952, 0.536836, 0.513913]
dvbe_v = [0.0422871, 0.0451204, 0.0479676, 0.0508287, 0.0537037, 0.0565926, 0.0594955, 0.0624123, 0.0653433, 0.0682891, 0.0712519, 0.0742409]

[corner.slow]
section = "hbt_wcs"
vg0_v = 0.9815047
eta = 4.10606
vbe0_v = 0.6733820
vbe_slope_mv_per_k = -1.38040
n0 = 1.0238406
n1_per_k = 1.70746e-04
dvbe_slope_uv_per_k = 192.6480
vbe_residual_mv = 0.0561
dvbe_residual_mv = 0.0144
vbe_v = [0.763055, 0.743459, 0.723577, 0.703416, 0.682987, 0.662294, 0.641344, 0.620143, 0.598696, 0.577008, 0.555081, 0.532918]
dvbe_v = [0.042303, 0.045136, 0.0479829, 0.0508437, 0.0537185, 0.0566072, 0.0595099, 0.0624266, 0.0653575, 0.0683031, 0.0712658, 0.0742546]
