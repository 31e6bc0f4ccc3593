* reduce test: three fingers of one device (the third facing the other way), a finger of another L,
* one on another gate, two capacitors
.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u l=0.13u pre_layout=0
X2 VSS A Y VSS sg13_lv_nmos ad=1p pd=2u as=6p ps=10u w=2u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u l=0.26u pre_layout=0
X4 Y B VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u l=0.13u pre_layout=0
X5 Y A VDD VDD sg13_lv_pmos ad=3p pd=4u as=1p ps=2u w=2u l=0.13u pre_layout=0
Cw0 A Y 1.5e-16
Cw1 Y VSS 2e-15
.ends cell
