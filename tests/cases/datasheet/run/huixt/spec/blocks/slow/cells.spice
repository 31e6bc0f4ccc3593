.subckt rx_slicer IN VREF CK CAL T0 T1 T2 T3 T4 Q QB VDD VSS
XM1 a IN tail VDD sg13_lv_pmos w=2u l=0.13u
C1 a VSS 1f
.ends
