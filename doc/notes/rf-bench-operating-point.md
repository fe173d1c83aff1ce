# RF benches lost their operating point with cal_en low

With the regulated sense mirror and the gated bias_dac in place, the sparam, noise and esd benches stopped at slow and fast below 85 C. The six operating points of the DC search converged, but the last one, with cal_en low and the mirror's output leg off, ran through gmin and source stepping and the transient start-up and failed with 'timestep too small' at a Q1 unit, every node left at nan (noise bench, slow, -40 C and 27 C; esd bench, slow, -40 C and 27 C; sparam bench, fast, -40 C). The first-cut lna_core failed in the same deck, so the change of the first stage is not the cause.

The decks now set `.options rshunt=1e10`, a 10 Gohm conductance from every node to ground, which draws at most 0.2 nA a node. With it the last operating point converges at slow, -40 C and 27 C, and the noise figure agrees with a deck that replaces the mirror by a held rep_c within 0.01 dB (4.88 dB at slow, -40 C, 6.27 dB at slow, 27 C). A 1 Tohm shunt was enough at -40 C but not at 27 C, and raising gmin to 1e-11 with more gmin steps did not help. With the bias_dac and sense_mirror of a later tree, slow at 27 C failed again, this time at the first operating point of the search (noise and esd benches, slow, 27 C), while the other eight corners and temperatures of each bench converged. The cal_en-low state of the mirror still deserves a start-up path of its own, since the cal bench's transient starts from the same kind of operating point.
