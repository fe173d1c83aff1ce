# Wiring inductance of the drawn core

Magic extracts no inductance, so the inductance of the drawn wiring is estimated from its lengths and widths and stands in the simulated netlist. Each straight piece is taken as a bar of uniform current density, and its partial self-inductance is the mean mutual inductance of 40 parallel filaments across its width, by Grover's formula for two filaments, M = (mu0 / 2 pi) (l ln((l + sqrt(l^2 + d^2)) / d) - sqrt(l^2 + d^2) + d), where each filament's own term uses the geometric mean distance 0.2235 (w + t). Mutual terms between pieces are left out. A feed to many units is reduced to one lumped value by weighting each piece with the square of the share of the current that it carries, which keeps the stored energy. `tclsh layout/wiring_inductance.tcl` holds the pieces as drawn and prints the values below, with the DC resistance of the trim's return paths.

| Wiring | Farthest unit to the port | Lumped, in the netlist | Resistance, in the netlist | Where it stands |
|---|---|---|---|---|
| Q1 emitter to e1, through the bypass and the Metal5 plane | 28.6 pH | 3.8 pH | 0.03 ohm | e_return, after the 4 pH degeneration |
| Q1 base from b1 | 31.0 pH | 6.5 pH | 0.69 ohm | match_in, ahead of b1 |
| Q1 collector line to QC1's emitter | 27.4 pH | 9.6 pH | 1.05 ohm | between the pins q1_collector and qc1_emitter |
| Replica emitter to erep (no signal) | 75.3 pH | 9.1 pH | 0.51 ohm (below) | e_return, after the replica's 4 pH |
| Q2 emitter to e2 | 10.0 pH | 4.4 pH | 0.06 ohm | e_return, after the 13 pH degeneration |
| Q2 base from b2 | 36.0 pH | 14.3 pH | 3.56 ohm | match_mid, ahead of b2 |
| Q2 collector lines to QC2's emitter | 44.5 pH | 15.9 pH | 1.87 ohm | between the pins q2_collector and qc2_emitter |
| Each cascode base through its strap and decoupling to the return pin | 11.1 pH | 9.4 pH | 0.08 ohm | between each cascode's return pin and vss |

The resistance of a feed is weighted like its inductance, by the square of each piece's share of the current, which keeps the dissipated power. Magic extracts no wiring resistance here either, so before these stand-ins no bench saw it. With them the noise figure at slow and 85 C rose from 7.57 to 7.96 dB (noise bench, slow corner), most of it from the Q1 collector line, then 0.5 um wide and 3.07 ohm, and the b1 lines. The collector line is now 1.5 um wide and the b1 lines 1.6 um, which took the figure to 7.88 dB.

Every value stands in the netlist through one model, `wire` in spice/wiring.spice, which is the estimate's inductance in series with the kit's metal resistor. The parameter wiring_scale multiplies every estimate at once, and the rf bench's doubled variant sets it to 2 (benches/rf.tcl, bench sparam_doubled of the crossing configuration). No net inside the core is left without a stand-in. The collector lines between Q1 and QC1 and between Q2 and QC2 lie inside the core, so each is drawn as two pins a micron apart, the line's end and the cascode's emitter strip, and the level above joins them. Its estimate is the line's own, from the farthest unit to the pin, and the join itself adds under 1 pH. The same holds for each cascode base's decoupling, whose bottom plates are a pin of their own. A series element anywhere in that loop sets the same base impedance, so the strap from the base to the plates is counted in the return's stand-in.

The Q1 bypass rows sit beyond the replica rows, because an rf capacitor's pwell block may not cover a transistor (note on the core's RF capacitors). Half of the Q1 units reach their bypass in the near row on a TopMetal1 strap of 19.1 um, and the other half reach the far row on a TopMetal2 strap of 31 um. That strap and 33.7 um of the Metal5 plane set the farthest unit's return, which stays under the 30 pH that the first stage allows. The lumped value, 3.8 pH, follows the degeneration inductor of 4 pH in e_return. The difference between units is not simulated, because the bypasses lie inside the core.

| Return path, typical sheet resistance | Estimate | In the netlist |
|---|---|---|
| Replica's emitters to erep, Metal2 lines and Metal3 strips, Metal4 and Metal5 spine | 0.51 ohm | e_return, in series with the replica's return |
| Q1's ballasts to e1 on the Metal5 plane | about 0.03 ohm | e_return, in series with Q1's return |
| Rsense's foot to its pin | 0.11 ohm | core_wiring, with the return below |
| Rsense's pin to the reference's ground, drawn by the level above | 0.4 ohm, the budget | core_wiring, with the divider's foot tied to Rsense's pin |

Every via of the Q1 and replica ballast paths is an array of four cuts (about 2.3 ohm a level), because a single cut is 9 ohm. Q1's path has seven such levels at the ballast's ends and two larger arrays at the device. The replica's has seven as well, one of them at the device, because each replica unit's far end rises to Metal4 and comes back down onto its strip for that reason. With Q1's riser on Metal4 where the replica's jog is on Metal3, Q1 keeps about 1.5 ohm more in series with each 600 ohm ballast. That residual lies inside the core, in series with each unit, so it cannot stand in the netlist. By hand it lowers Q1's current by about 0.2% against the replica's, which the error budget's line for wiring drops holds.
