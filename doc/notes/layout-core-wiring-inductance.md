# Wiring inductance of the drawn core

Magic extracts no inductance, so the inductance of the drawn wiring is estimated from its lengths and widths and is to be added to the lumped models outside the core. Each straight piece is taken as a bar of uniform current density, and its partial self-inductance is the mean mutual inductance of 40 parallel filaments across its width, by Grover's formula for two filaments, M = (mu0 / 2 pi) (l ln((l + sqrt(l^2 + d^2)) / d) - sqrt(l^2 + d^2) + d), where each filament's own term uses the geometric mean distance 0.2235 (w + t). Mutual terms between pieces are left out. A feed to many units is reduced to one lumped value by weighting each piece with the square of the share of the current that it carries, which keeps the stored energy. `tclsh layout/wiring_inductance.tcl` holds the pieces as drawn and prints the values below.

| Wiring | Farthest unit to the port | Lumped, for the model |
|---|---|---|
| Q1 emitter to e1, through the bypass and the Metal5 plane | 17.7 pH | 2.5 pH |
| Q1 base from b1 | 106.0 pH | 19.7 pH |
| Q1 collector to QC1's emitter | 93.2 pH | 29.6 pH |
| Replica emitter to erep (no signal) | 129.4 pH | 12.3 pH |
| Q2 emitter to e2 | 10.0 pH | 4.4 pH |
| Q2 base from b2 | 36.0 pH | 14.3 pH |
| Q2 collector to QC2's emitter | 53.7 pH | 19.3 pH |

The emitter return from the farthest Q1 unit stays under the 30 pH that the first stage allows, because each bypass sits over its own ballasts and all of them share one Metal5 plane with e1 at its middle. The base and collector feeds are long, narrow lines, and they carry more inductance than the emitters.

The lumped emitter values belong in series with e_return's Q1 and Q2 inductors, the base values in series with b1 in match_in and with b2 in match_mid, and the collector values between Q1 and QC1 and between Q2 and QC2, which lie inside the core. Inserted into the extracted core at slow and 85 C as a trial (the core bench's deck of that run, with series inductors added by hand), the port-side values took S21 from 16.66 to 15.31 dB, and with the collector values as well it read 16.44 dB.
