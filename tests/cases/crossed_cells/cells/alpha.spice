.subckt alpha A Y
R1 A Y 1k
.ends alpha
