# Test condition, not the product's channel: the strong-coupling variant (channel_strong_fext.toml)
# with purely inductive coupling (kc = 0), so far-end crosstalk is larger for the same kl. Used with
# params_cancel.json, where the crosstalk code widens the eye.

[line]
length_mm = 12.0
sections = 12
r_dc_ohm_per_mm = 0.5
skin_ohm_per_mm_at_1ghz = 1.5
l_nh_per_mm = 0.3333
c_pf_per_mm = 0.1333
tan_delta = 0.01
tc_r_per_k = 3.93e-3
t_ref_c = 27.0

[coupling]
kc = 0.0
kl = 0.80
kl_outer = "law"

[ladder]
f_min_hz = 1.0e7
f_max_hz = 1.0e10
skin_branches = 5
dielectric_branches = 3

[bench]
port_ohm = 50.0
pad_ff = 150.0
edge_ps = 60.0
swing_v = 1.2
ui_ps = 625.0
s21_800mhz_db = -2.0
s21_tol_db = 0.2
fext_pct = 8.0
fext_tol_pct = 1.0
pulse_vs_fft_max_pct = 5.0
rlgc_vs_ladder_max_db = 0.1
fext_vs_rlgc_max_pct = 6.0
