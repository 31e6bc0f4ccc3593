# A channel description whose [ladder] table has no skin_branches: the model must stop and name it.
[line]
length_mm = 8.0
sections = 8
r_dc_ohm_per_mm = 0.75
skin_ohm_per_mm_at_1ghz = 2.70
l_nh_per_mm = 0.3333
c_pf_per_mm = 0.1333
tan_delta = 0.01
tc_r_per_k = 3.93e-3
t_ref_c = 27.0

[coupling]
kc = 0.10
kl = 0.50
kl_outer = "law"

[ladder]
f_min_hz = 1.0e7
f_max_hz = 1.0e10
dielectric_branches = 3
