* drawn wiring of lna_core that its extraction leaves out, and the return of rsense

* every inductance below is an estimate from the drawing (layout/wiring_inductance.tcl);
* the doubled run sets wiring_scale to 2 after this file
.param wiring_scale=1

* a drawn line: its inductance and its metal's resistance
.subckt wire a b l=1p r=1m
L1 a mid {l*wiring_scale}
XR1 mid b Rparasitic R={r}
.ends wire

.subckt core_wiring q1_collector qc1_emitter q2_collector qc2_emitter cas1_return cas2_return
+ casr_return sense_return vss

* collector lines into the cascodes' emitter strips
X1 q1_collector qc1_emitter wire l=9.6p r=1.05
X2 q2_collector qc2_emitter wire l=15.9p r=1.87

* cascode base decoupling, from the base through its plate to the return pin and on to ground
X3 cas1_return vss wire l=9.4p r=0.08
X4 cas2_return vss wire l=9.4p r=0.08
X5 casr_return vss wire l=9.4p r=0.08

* rsense's foot to the reference's ground, with the divider's foot tied to it: 0.11 ohm drawn
* in the core and the 0.4 ohm within which the level above must hold the rest
X6 sense_return vss wire l=20p r=0.51

.ends core_wiring
