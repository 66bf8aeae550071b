# written by {{ command }}; run it again rather than editing this file
# Vbe(T) = VG0 - (VG0 - Vbe0) T/T0 - eta VT ln(T/T0) of the Q1 unit at the constant collector current ic
# dVbe(T) = (n0 + n1 (T - T0)) VT ln ratio of the 1:ratio pair at equal collector currents
# slopes are taken at T0 and constant current; residuals are the largest of each fit
# the fit is of the junctions alone: each simulated point is given back the collector-substrate
# leakage of the kit's card, whose terms each corner's leakage table holds (A, eV, C); the
# balancing leakage table holds the same terms for the device of nx emitters that balances
# Q2's leakage on va

[inputs]
device = "{{ device }}"
kit = "{{ kit }}"
hbt_models_sha256 = "{{ fingerprint }}"
ic_a = {{ ic }}
devices = {{ devices }}
device_current_a = {{ per_device }}
ratio = {{ ratio }}
t0_k = {{ t0 }}
temps_c = {{ temps }}
corners = {{ corner_names }}
{% for corner in corners %}

[corner.{{ corner.name }}]
section = "{{ corner.section }}"
vg0_v = {{ corner.vg0 }}
eta = {{ corner.eta }}
vbe0_v = {{ corner.vbe0 }}
vbe_slope_mv_per_k = {{ corner.vbe_slope }}
n0 = {{ corner.n0 }}
n1_per_k = {{ corner.n1 }}
dvbe_slope_uv_per_k = {{ corner.dvbe_slope }}
vbe_residual_mv = {{ corner.vbe_residual }}
dvbe_residual_mv = {{ corner.dvbe_residual }}
vbe_v = {{ corner.vbe }}
dvbe_v = {{ corner.dvbe }}

[corner.{{ corner.name }}.leakage]
{% for name, value in corner.leakage.items() %}
{{ name }} = {{ value }}
{% endfor %}

[corner.{{ corner.name }}.balancing_leakage]
nx = {{ balancing_nx }}
{% for name, value in corner.balancing_leakage.items() %}
{{ name }} = {{ value }}
{% endfor %}
{% endfor %}
