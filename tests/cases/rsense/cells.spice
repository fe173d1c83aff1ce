* The cells of bench cal
* lna_core, extracted by Magic
.subckt lna_core b1 e1 c1 b2 e2 c2 vb erep rep_c sense vcc vss
X0 net_n41_69_355 net_n39_1_27_095 vss rsil l=41.91u w=1u
X2 net_6_55_29_1 net_7_95_14_5 vss rsil l=14.25u w=0.5u
X103 sense vss vss rsil l=42.15u w=2u
X104 sense vss cap_cmim l=20u w=20u
Cw841 net_n31_7_27_325 sense 1.0163e-16
.ends lna_core

.subckt comparator inp inn clk out vddl vss
XRs1 inp s1 vss rsil w=2u l=60.7u m=1 b=0
.ends comparator

.subckt sense_probe sense vss
XRp sense vss vss rsil w=2u l=42.15u m=1 b=0
.ends sense_probe
