* input match from the coupler's isolated port to the first-stage bases

.subckt match_in iso b1 vb vss

* dc block, 500 ff
* kept large because a smaller series c costs noise figure, and the
* shunt inductor still holds the transfer to b1 near -27 db at 5 ghz
XC1 iso b1_match cap_cmim w=18.204u l=18.204u

* shunt inductor, 110 ph
* set for the lowest noise figure at 64 ghz rather than at band centre,
* because the noise figure rises across the band
X1 b1_match vb ind_q15 l=110p

* base wiring of the drawn core
X2 b1_match b1 wire l=6.5p r=0.69

* vb decoupling, 5 pf
* the bias dac feeds vb through its own rc, so this cap also sets that
* time constant together with the feed resistor
XC2 vb vss cap_cmim w=57.682u l=57.682u

.ends match_in
