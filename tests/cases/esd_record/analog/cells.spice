.subckt lna_core b1 e1 c1 vcc vss
Q1 c1 b1 e1 npn
.ends lna_core
