* emitter returns of both stages and of the replica

.subckt e_return e1 e2 erep vss

* q1 degeneration, 4 ph and the drawn emitter wiring
* the bypass caps' bottom plates and the unit emitters hold about 150 ff from
* e1 to ground, which resonates with the degeneration above the band; 4 ph
* keeps that resonance clear of 120 ghz with the wiring estimate doubled
X1 e1 e1_return ind_q15 l=4p
Xw1 e1_return vss wire l=3.8p r=0.03

* q2 degeneration, 13 ph and the drawn emitter wiring
X2 e2 e2_return ind_q15 l=13p
Xw2 e2_return vss wire l=4.4p r=0.06

* replica return, the same model as q1's so that its dc drop matches, and
* its drawn strips and spine
X3 erep erep_return ind_q15 l=4p
Xw3 erep_return vss wire l=9.1p r=0.51

.ends e_return
