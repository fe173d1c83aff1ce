# First-stage emitter return of 30 pH more

The drawn array of twelve Q1 units will add wiring inductance to the lumped 13 pH in e_return, and Magic extracts none of it. With 30 pH added to Q1's return (43 pH in all, the replica's return likewise) in a copy of e_return, the design of the first-stage headroom note gave these figures in trial decks with rep_c held at vcc - 0.35 V:

| Corner | S11 | S21 | K | Noise figure |
|---|---|---|---|---|
| slow, 85 C, 13 pH | -17.35 dB | 14.20 dB | 23.5 | 7.67 dB |
| slow, 85 C, 43 pH | -11.94 dB | 11.96 dB | 31.2 | 8.31 dB |
| fast, -40 C, 13 pH | -18.72 dB | 33.89 dB | 1.80 | 3.42 dB |
| fast, -40 C, 43 pH | -6.25 dB | 26.89 dB | 3.47 | 4.03 dB |

The design does not tolerate 30 pH. At fast and -40 C the added degeneration, multiplied by the stage's high fT, raises the input's real part and S11 misses its -8 dB limit, and at slow and 85 C the noise figure rises by 0.64 dB. Retuning match_in's shunt inductor recovers part of S11 (-7.34 dB at 130 pH and -8.33 dB at 150 pH, fast, -40 C). The return from the farthest unit must therefore stay well under 30 pH, and the match is retuned with the layout's estimate once it is known.
