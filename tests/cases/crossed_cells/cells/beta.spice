.subckt beta A Y
R1 A Y 2k
.ends beta
