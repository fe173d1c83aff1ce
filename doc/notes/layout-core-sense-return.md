# Return paths of the trim's sense

**Seen.** Magic extracts capacitance only here, so no bench saw the resistance of the trim's DC paths. On the compact drawing Rsense's ground was a 0.5 um Metal1 strip 66.6 um long to the substrate ring (about 15 ohm), and the replica's emitters returned on 0.4 um Metal2 lines and a 0.8 um Metal4 spine (about 5 ohm), while Q1 returned on a Metal5 plane. In a DC search at slow and -40 C these moved Ic1 by -9.9% and +9.5%. Every via of the ballast paths was also a single cut of about 9 ohm, and Q1's path had two more levels than the replica's.

**Cause.** The comparator compares V(sense) with V(half) against the chip's one ground and has none of its own, so any drop in Rsense's return adds to V(sense) at full weight, and a drop in the replica's return moves the replica's current against Q1's.

**Fix.** Rsense's foot is a pin of the core, about one square of Metal1 (0.11 ohm), and the divider's foot is tied to it in gurwave_analog, so a drop R_w in the common return below that point costs only R_w / (2 Rsense). The level above must hold that return within 0.4 ohm of the reference's ground, and 0.51 ohm (the drawn foot and that budget) stands in the netlist. The replica's emitters return on Metal2 lines backed by 3 um Metal3 strips and a Metal4 and Metal5 spine, which the drawing's estimate puts at 0.51 ohm against about 0.03 ohm for Q1's plane. The strips stay off Metal4 because they lie under the bypass plates, where each femtofarad to erep loads Q1's emitter node. Both returns stand in the netlist (e_return, spice/wiring.spice). Every via of both ballast paths is an array of four cuts, and the replica's far ends rise to Metal4 and back down, so that both paths count seven such levels (note on the core's wiring inductance).

**Effect on Ic1.** The replica's residual of about 0.48 ohm over Q1's lowers the replica's current at a given vb, so the trim settles Ic1 higher. The cal bench at tt and -40 C (`signoff sim signoff/gurwave.toml cal --corner tt --samples 0 --at temp=-40`) settled on code 36 with Ic1 0.46% above its target with the residual in the netlist, and on code 35 with Ic1 0.52% below it with the replica's return set to Q1's 0.03 ohm. At the low-rail point of the same run the two read +0.88% and 0.00% (codes 37 and 36). The shift is one LSB at most, about 0.7% by hand (3.4 mA through 0.48 ohm against the 240 mV of ballast and Vbe slope), and it is systematic and raises Ic1. With it the 60 mismatch samples of the CI run of commit 5e08c4b read at most 3.37% at tt (sample 8), 3.12% at slow (sample 8) and 3.52% at fast (sample 7).
