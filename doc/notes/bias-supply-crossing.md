# First-stage current moves with the supply after a trim at the lowest rails

**Seen.** The supply crossing (bench supply of crossings/gurwave_crossings.toml, `make crossings`) decides the trim with the rails at 1.75 V and 0.95 V and then runs the same code at 2.1 V and 1.26 V. Ic1 rose by 0.75 to 0.95% at tt, slow and fast over -40, 27 and 85 C, and by 1.30% at slow devices with fast passives and -40 C, against the 1% that the plan allows and the 0.5% that the trim's error budget holds for this term. These were first seen on the first drawing of lna_core, and the compact drawing gave the same figures to within 0.01% (make crossings, in the crossing record).

**Cause.** A run of the same deck at fast and -40 C with the intermediate nodes printed split the 0.95% into three parts:

| Part | Change from 1.75 V to 2.1 V |
|---|---|
| DAC reference: the OTA's offset falls from 2.0 to 0.7 mV as its tail gains headroom, so vres rises | +0.22% |
| DAC output: the current sources' drains move with vcc while the diode-connected reference's does not (channel-length modulation, L = 1.5 um) | +0.33% |
| Q1 against the master: the cascode bias follows vcc with a slope of 0.63, so Q1's Vce goes from 0.57 to 0.79 V (Early effect and self-heating), while the master sits at its Vbe | +0.41% |

**Trial.** The DAC's current sources and reference at L = 3 um (W doubled, same W/L) took the same case from 0.95% to 0.82%; the DAC output part fell to about 0.2%. The other two parts are untouched by it, so that change alone cannot bring the slow-devices crossing under 1%. It was not kept, because it doubles the gate area on pbias, which sets the reference loop's phase margin, and that loop was not rerun.

**Attempts at the worst case.** Each was run on a copy of the design with the supply bench alone at slow devices, fast passives and -40 C (signoff sim of crossings/gurwave_crossings.toml, bench supply, that corner at -40 C), against 1.30% as drawn.

| Attempt | Change to bias_dac | supply_shift_pct |
|---|---|---|
| 1 | DAC current sources, the half-LSB cell and the reference Mref at L = 3 um, W doubled | 1.17% |
| 2 | OTA tail and its bias device four times wider, for tail headroom at 1.75 V | 1.61% |
| 3 | Both | 1.48% |

The wider tail made the shift larger. Its cause was not isolated, and the likely path is the tail's current, which Rbias sets from vcc. Attempt 1 alone helps, but it leaves 0.17% over the limit and was not kept, for the reason given under Trial.

**Open.** The row stands in signoff/pending with its best figure, 1.30%. What would close it is a master that sees Q1's Vce (a cascode on the master, biased from cascode_bias) together with a cascoded or regulated reference leg in the DAC. In the mismatch run on the compact drawing the worst sample is 4.79% low at fast (sample 14). This term raises Ic1, so that sample moves towards its target. In the CI run of commit 90fd0e9 the worst sample at each corner is below its target (tt sample 10 at -4.09%, slow sample 14 at -4.27%, fast sample 14 at -4.79%), and the highest of all 60 samples (fast sample 7, 1.92% high) plus 1.30% stays at about 3.2%, inside the 5% limit.
