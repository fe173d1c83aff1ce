# Wiring inductance of the drawn core

Magic extracts no inductance, so the inductance of the drawn wiring is estimated from its lengths and widths and is to be added to the lumped models outside the core. Each straight piece is taken as a bar of uniform current density, and its partial self-inductance is the mean mutual inductance of 40 parallel filaments across its width, by Grover's formula for two filaments, M = (mu0 / 2 pi) (l ln((l + sqrt(l^2 + d^2)) / d) - sqrt(l^2 + d^2) + d), where each filament's own term uses the geometric mean distance 0.2235 (w + t). Mutual terms between pieces are left out. A feed to many units is reduced to one lumped value by weighting each piece with the square of the share of the current that it carries, which keeps the stored energy. `tclsh layout/wiring_inductance.tcl` holds the pieces as drawn and prints the values below.

| Wiring | Farthest unit to the port | Lumped, for the model |
|---|---|---|
| Q1 emitter to e1, through the bypass and the Metal5 plane | 27.3 pH | 2.5 pH |
| Q1 base from b1 | 35.0 pH | 7.2 pH |
| Q1 collector to QC1's emitter | 36.9 pH | 13.1 pH |
| Replica emitter to erep (no signal) | 110.3 pH | 13.3 pH |
| Q2 emitter to e2 | 10.0 pH | 4.4 pH |
| Q2 base from b2 | 36.0 pH | 14.3 pH |
| Q2 collector to QC2's emitter | 53.7 pH | 19.3 pH |

The figures are for the compact first stage (note on the extracted wiring capacitance). Half of the Q1 units reach their bypass in the near row of capacitors on a TopMetal1 strap of 3.7 um, and the other half reach the far row on a TopMetal2 strap of 28.9 um. That strap and 37.8 um of the Metal5 plane set the farthest unit's return, which stays under the 30 pH that the first stage allows. The plane is 64 um wide with e1 at its middle, and the lumped value stays at the first drawing's 2.5 pH. The base lines are fed from one spine at the array's left edge and are 1 um wide, and their lumped value is 7.2 pH against the first drawing's 19.7 pH.

The lumped emitter values belong in series with e_return's Q1 and Q2 inductors, the base values in series with b1 in match_in and with b2 in match_mid, and the collector values between Q1 and QC1 and between Q2 and QC2, which lie inside the core. e_return carries 15.5 pH for Q1 (13 pH and the 2.5 pH above) and the same for the replica, whose return is modelled like Q1's so that its DC drop matches. match_in carries 7.2 pH and match_mid 14.3 pH. The collector values are left out of the model. A trial on the noise bench's deck at slow and 85 C, with 13.1 pH added by hand between q1_collector and QC1's emitter, read 7.59 dB against 7.66 dB without it, so leaving it out does not flatter the noise figure.
