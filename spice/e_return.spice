* emitter returns of both stages and of the replica

.subckt e_return e1 e2 erep vss

* q1 degeneration, 13 ph
* small, because the emitter array's own wiring adds to it once drawn
X1 e1 vss ind_q15 l=13p

* q2 degeneration, 13 ph
X2 e2 vss ind_q15 l=13p

* replica return, the same model as q1's so its dc drop matches
X3 erep vss ind_q15 l=13p

.ends e_return
