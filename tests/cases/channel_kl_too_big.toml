# Coupling that no set of lines has: the inductance matrix is not positive definite.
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
kl = 0.80
kl_outer = 0.0
