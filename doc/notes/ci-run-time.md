# Whole run far over its time aim on the extracted core

The first whole run with every bench on the extracted lna_core (.ci/run on a clean clone, 8 cores) took about 55 minutes for the 69 cal transients alone, each a DC search and a 3 us transient. The chain transients at -40 C, tt and slow, were still running after 21 minutes each, where the first cut's chain took a few minutes. The run had not finished 79 minutes in, against an aim of 30 minutes and a CI limit of 120.

The cause is not yet isolated. Two changes meet in these decks: the extracted core adds several hundred capacitors and the wiring's series inductors, and the regulated sense mirror adds a fast local loop. The chain deck's forced time points and the cal deck's reltol of 1e-3 were set for the first cut and have not been revisited. The next step is one chain run at tt and -40 C with the schematic core against the extracted one, and one with the mirror's loop held, to see which of the two sets the step.

## Causes found and fixes

Both slow decks spent most of their time in two places.

- The chain deck's operating point at zero rails: the same deck at tt and -40 C, stopped at 1.5 us, took 225 s as it was and 43 s with the shunt and gmin stepping of the note on the loop benches' operating point (47 s with the schematic core in place of the extraction, so the extraction itself costs little).
- ngspice lowers the truncation-error factor trtol from 7 to 1 for the whole circuit once an xspice device is present ("Reducing trtol to 1 for xspice 'A' devices" in every log), so every analog node's step is held seven times tighter than the default. `set xtrtol=N` in a deck's control section sets it, and was tried and dropped. At 7 the cal transient at tt and -40 C took 66 s against 116 s with the same result, but at tt and 85 C the clocked trim ended at code 38 against 39 from the search (2.6 mV below the comparator's threshold at 39), and mismatch sample 3 at tt stopped at 2.17 us on a too small time step in the cascode bias stack's QD1 (signoff sim of the cal bench at tt with 20 samples). At 2 the run at 85 C kept code 39 in 90 s against 115 s, but sample 9 at tt stopped the same way at 1.97 us, where the CI run of the previous change, with trtol at 1, had finished it. The decks keep ngspice's own setting.

The chain's remaining time is mostly in the tone window, where a pulse source forces about 44,000 of its 55,000 time points into 2.5 ns; that was left as it is. The CI run's time after these changes is in the README.

## Run time now

With the shunt and gmin stepping, damped trapezoidal integration in the cal transient and trapezoidal integration in the chain, the whole CI run on a clean clone took 28 minutes for commit 6a09c93 (while three other jobs shared the machine) and 27 minutes for commit 90fd0e9, which added the model, logic and flow benches and the three faults' runs, and 20 minutes for commit 5e08c4b, with the core redrawn and its wiring in the netlist. The sign-off of gurwave's rows took 1524 s of it, most of it in the 67 cal transients.

## Processor time

.ci/run now prints its processor time beside its wall time (bash's `times` for every command it waited for). The CI run of commit f6145f1, which added the cal bench at slow and 27 C and the held-rail cal_held bench and runs the cal transient and the chain deck under the klu solver, took 60 minutes on 8 cores and 431 minutes of processor time, against the 228 minutes and about 30 minutes wall that earlier runs on this machine were reported to take. Each cal transient took 220 to 350 s in it and each chain run about 650 s, where the same decks had taken about 90 to 110 s and 230 to 260 s alone on an earlier day. To see whether the circuit or the machine had changed, the cal transient deck of that run at tt and -40 C was run alone three times at once on the same machine: 267 s with the new sense mirror under klu, 310 s with it under the default sparse solver, and 284 s with the previous sense mirror under the sparse solver. So the new mirror costs about a tenth under the sparse solver, klu wins that back and more, and most of the doubling is the machine's speed on that day, which this note cannot separate further. The aim of under about 180 minutes of processor time is not met by that run; the cal and chain transients are still where the time goes.

The CI run of commit f481a3d, which added the por_mismatch bench (90 short runs of the reset alone at the slow corner), 20 more HBTs in the reset and 0.1 us before the chain's tone, took 27 minutes on 8 cores and 203 minutes of processor time, on a day when the machine ran faster: a cal transient at tt and 27 C, run by signoff sim alone on the same day, took about 105 s, against 267 s at tt and -40 C in the trials above. The aim of about 180 minutes is still not met, and the cal and chain transients are still the part to cut.
