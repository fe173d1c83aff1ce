# Noise figure at the slow corner is above its limit

At ss, hbt_wcs, res_wcs and cap_wcs, 85 C and 1.9 V, the first cut read 8.82 dB at 64 GHz against the 7.5 dB limit, while tt at 85 C read 6.95 dB (noise bench). The trimmed 2.2 mA is shared there by twelve Nx = 1 units, about 0.18 mA each.

The cause was the first stage's headroom, not Q1's current density. The divider put the cascode bases at 1.40 V, so Q1 sat at a Vce of 0.39 V with its base-collector junction forward-biased by 0.40 V, and the Nx = 4 cascode QC1 added its base resistance and collector noise on the node between Q1 and QC1. A noise breakdown at 64 GHz gave QC1 52% of the excess noise factor, Q1 25% and the coupler 11%. A single Nx = 1 unit's NFmin at 64 GHz moves only from 2.45 to 2.33 dB between 0.18 and 0.35 mA at slow and 85 C, so fewer, denser units are a second-order lever, and they cost the replica's matching.

The cascode bias, the cascode's size and the match were reworked as described in the note on first-stage headroom and noise at the slow corner, which also gives the breakdown after the change and the attempts since.

## Attempts at the limit

Each figure is the highest NF over 57 to 64 GHz from the noise bench at slow and 85 C.

| Attempt | Change | NF |
|---|---|---|
| 1 | Vbe-stack cascode bias, QC1 and the replica's cascode at Nx = 8, match re-centred, three Q2 units (schematic, Rsense 200 ohm) | 7.66 dB |
| 2 | Rsense 150 ohm and 600 ohm ballasts, so the trimmed current at hot rises from 2.2 to 3.0 mA (schematic) | 7.20 dB |
| 3 | The extracted lna_core in place of the schematic and its wire loads, with the drawing's wiring inductance in the lumped networks | 8.96 dB |
| 4 | As 3, with match_in's shunt inductor at 80, 90 and 100 pH against its 110 pH | 8.91, 8.91 and 8.93 dB |
| 5 | As 4 (90 pH), with the first stage redrawn compactly (22.3 fF on b1, 14.5 fF on q1_collector) and match_in's base wiring at 7.2 pH from the new drawing | 7.66 dB |
| 6 | As 5, with match_in's shunt inductor re-centred on the new b1 at 100 and 110 pH | 7.63 and 7.63 dB |

The first drawing lost 1.7 dB against the schematic. Its extraction put 50 fF on b1 and 38 fF on q1_collector, where the schematic estimated 10 and 8 fF, because twelve interleaved units with their 20 um bypasses needed long base and collector lines. Re-tuning the match could not recover it, since the loss was noise of QC1 reaching the output through the capacitance of the node between Q1 and QC1.

Attempt 5 redraws the first stage with both Q1 rows on one collector line and the bypass capacitors over the array (note on the extracted wiring capacitance). Its steps read 7.89 dB with the new drawing and the old 19.7 pH of base wiring, 7.70 dB with the base wiring at 9.8 pH and the Q1 rows closer to the collector line, 7.67 dB with q1_collector joined on QC1's own emitter strip, and 7.66 dB with 1 um base lines and 7.2 pH. The same drawing reads 6.45 dB at tt and 85 C and 5.47 dB at fast and 85 C (noise bench).

Trials on the noise bench's deck at slow and 85 C, edited by hand, show what is left. With the wiring capacitance on q1_collector halved the figure reads 7.51 dB, and with none 7.36 dB, but about 5 fF of that node lies inside the kit's device cells. match_in's shunt inductor at 100 or 110 pH gives 7.63 dB, since the match was centred on the first drawing's 50 fF at b1. An inductor of 13.1 pH between Q1 and QC1 gives 7.59 dB, and together with the 110 pH shunt 7.56 dB. The layout alone does not reach 7.5 dB.

Attempt 6 keeps 110 pH, which reads 7.63 dB at slow and 85 C and 6.40 dB at tt and 85 C, with S11 at most -13.6 dB at slow, -16.2 dB at fast and -14.6 dB at tt, S21 at least 14.45 dB and K at least 3.06 (noise and sparam benches, `signoff sim` at each corner over -40, 27 and 85 C); at 100 pH the same benches gave 7.63 dB and S11 at most -13.5 dB. The row stays pending at 7.63 dB. What remains is QC1's noise through q1_collector: the 13.1 pH of drawn wiring between Q1 and QC1 lies inside the core and is not modelled, and a deliberate inductor there, or a cascode with less capacitance of its own, is the next lever.
