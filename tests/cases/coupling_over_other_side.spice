* rx_slicer, a small extraction: XP-ON 0.105 fF above XN-OP, split over two capacitors
.subckt rx_slicer IN VREF CK Q QB VDD VSS
X0 xp g1 tail VDD sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X1 xn g2 tail VDD sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
Cw0 op xn 1.147e-15
Cw1 on xp 1.2f
Cw2 xp on 52a
Cw3 CK xp 0.98f
Cw4 xn CK 0.98f
Cw5 xp op 2.42f
Cw6 on xn 2.42f
Cw7 op CK 0.54f
Cw8 CK on 0.54f
Cw9 g1 xp 0.17f
Cw10 xn g2 0.17f
Cw11 tail xp 3.8f
Cw12 tail xn 3.8f
Cw13 xp VDD 3.1f
Cw14 VSS xn 2.4f
Cw15 gpe xp 9.1e-18
Cw16 xp xn 3.0f
.ends rx_slicer
.subckt rx_buffer xp xn op on
Cw0 xp on 5f
.ends rx_buffer
