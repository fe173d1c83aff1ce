# No operating point for the loop benches on the extracted core

**Seen.** In the first whole run on the extracted lna_core (CI of the change that put every bench on the extraction), the refloop deck at slow and 27 C printed "singular matrix: check node xcore.net_28_65_88_985", then dynamic gmin, true gmin and source stepping all failed, and the transient operating point that ngspice tries last had not finished after 30 minutes, so reference_loop and mirror_loop had no value there. The other eight corners finished in under a minute. In the same run, the DC search of mismatch sample 4 at tt had no operating point at code 36: the log shows NaN in every node and "Transient op failed, timestep too small", with the trouble in Q2.

**Cause.** Magic splits each 600 ohm ballast into three rsil pieces; their inner nodes carry only aF of wiring capacitance, and with the HBTs at the initial guess the first Newton step is singular there. From that start the stepping methods do not recover at that corner. The search point failed the same way from the initial guess, while gmin stepping from the start converges.

**Fix.** signoff/gurwave.toml sets, for every deck, a 10 Gohm shunt from every node to ground (at most 0.2 nA a node against microamperes in every branch) and `noopiter`, which goes to gmin stepping at once. The rf benches' own shunt moved there. In a rerun of the saved decks, refloop at slow and 27 C finished in 7 s with a loop gain of 44.08 dB against 44.08 dB from the shunt-free gmin-stepped trial, and the failing search point converged in 1 s with sense at 0.584038 V (0.584031 V with gmin raised to 1e-10 instead).
