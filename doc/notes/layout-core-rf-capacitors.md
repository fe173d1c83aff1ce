# RF capacitors of the drawn core on the kit's RF model

**Seen.** The core's bypass and decoupling capacitors were cap_cmim, which the kit models as a plain capacitor. Drawn in a pwell block, so that Magic extracts them as cap_rfcmim with the kit's plate, feed and substrate model, the twelve 20 um Q1 bypass capacitors took the noise figure at slow and 85 C from 7.63 to 8.46 dB (noise bench, slow corner, the 13 pH degeneration of the landed match). The same extracted netlist with those twelve lines put back to cap_cmim read 7.72 dB, and with each replaced by two 20 by 10 um or four 10 um units it read 9.14 and 10.44 dB. The loss grew with the number of units, not with their inductance.

**Cause.** Each cap_rfcmim carries its bottom plate's oxide and substrate network (Cox, Csub, Rsub) on its minus terminal, which is e1. Magic also extracts the Metal5 plate's capacitance to the substrate, so the kit's model and the extraction both count it. With the Metal3 and Metal4 strips of the replica's return under the plates, e1 held about 250 fF to ground (55.6 fF to vss and 59.5 fF to erep in the extraction, about 84 fF of Cox in the twelve models, and the units' own emitter nodes). That capacitance resonates with the degeneration, which raises the effective degeneration in band and, with the wiring estimate doubled, put the resonance near 73 GHz with |S11| above 1 from 68 to 91 GHz (sparam bench, fast corner, -40 C).

**Fix.** An rf capacitor may not cover a transistor, so the bypass rows now sit beyond the replica rows, over the ballasts. Each Q1 bypass is one 20 by 7.5 um unit (0.24 pF, series resonant near 85 GHz, so capacitive across the band), whose plate is a third of the old one. The replica's return strips stay off Metal4. The extraction then puts 33.6 fF from e1 to vss and 21.5 fF to erep. The Q1 degeneration inductor is 4 pH, with 3.8 pH of drawn wiring in series, because 6 pH left K at -3.97 at fast and -40 C with the wiring doubled. With the second stage's changes below, and before the wiring's resistance stood in the netlist, K stayed at least 6.1 and S11 at most -9.5 dB at every corner and temperature, and with every estimate doubled K was at least 1.45 and S11 at most -8.6 dB (sparam and sparam_doubled benches, fast corner, -40 C). The noise figure at slow and 85 C was 7.57 dB, and 7.88 dB once the wiring's resistance was added (note on the core's wiring inductance).

**Second stage.** With every estimate doubled the output went unstable between 116 and 120 GHz (|S22| up to 1.06 at tt and -40 C). QC2's own decoupling is series resonant near 45 GHz once its strap and return are counted, so above the band its base looks inductive. A 30 ohm rsil in series with QC2's base alone did not hold it. A second 30 ohm rsil in the return of QC2's decoupling damps that resonance and, together with the base resistor, kept K above 1. The Q2 collector lines were widened from 0.4 to 1.2 um and the bus to 2 um, which took their estimate from 19.3 to 15.9 pH. QC1's base takes no resistor, because 5 ohm in its decoupling's return cost 0.4 dB of noise figure at slow and 85 C.
