* output match from the second cascode to rf_out

.subckt match_out c2 rf_out vcc vss

* collector load, 115 ph
X1 c2 vcc ind_q15 l=115p

* damping, 800 ohm across the load
* without it k falls to 0.3 near 56 ghz at ff, bcs and -40 c, where s21
* reaches 33 db. it is drawn 0.5 um wide, because a 2 um rsil adds about
* 40 ff to the substrate at c2 and detunes the output
XR1 c2 vcc vss rsil w=0.5u l=56.97u

* vcc decoupling at the load, 2 pf
XC1 vcc vss cap_cmim w=36.462u l=36.462u

* series c, 30 ff, also the output dc block
* the value suits the mixer input (100 ohm parallel 25 ff) and still
* leaves s21 above 22 db in 50 ohm at tt
XC2 c2 rf_out cap_cmim w=4.419u l=4.419u

.ends match_out
