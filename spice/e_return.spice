* emitter returns of both stages and of the replica

.subckt e_return e1 e2 erep vss

* q1 degeneration, 13 ph and 2.5 ph of the drawn emitter plane
X1 e1 vss ind_q15 l=15.5p

* q2 degeneration, 13 ph and 4.4 ph of the drawn emitter wiring
X2 e2 vss ind_q15 l=17.4p

* replica return, the same model as q1's so its dc drop matches
X3 erep vss ind_q15 l=15.5p

.ends e_return
