.subckt beta A Y
R1 A n1 1.9k
R2 n1 Y 0.15k
.ends beta
