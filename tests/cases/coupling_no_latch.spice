* rx_slicer, an extraction without the latch outputs' nets
.subckt rx_slicer IN VREF CK Q QB VDD VSS
Cw0 CK xp 0.98f
Cw1 xn CK 0.98f
Cw2 tail xp 3.8f
Cw3 tail xn 3.8f
.ends rx_slicer
