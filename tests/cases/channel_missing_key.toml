# A channel description with no skin coefficient: loading it must fail.
[line]
length_mm = 8.0
sections = 8
r_dc_ohm_per_mm = 0.75
l_nh_per_mm = 0.3333
c_pf_per_mm = 0.1333
tan_delta = 0.01
tc_r_per_k = 3.93e-3
t_ref_c = 27.0

[coupling]
kc = 0.10
kl = 0.50
kl_outer = "law"
