* the cells of a test
.subckt comparator a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u ng=1 m=1
XR1 a y vss rsil w=1u l=10u m=1 b=0
XC1 y vss cparasitic C=1f
.ends comparator

.subckt clock_buffer a y vdd vss
Xfirst a mid vdd vss comparator
Xsecond mid y vdd vss comparator
.ends clock_buffer
