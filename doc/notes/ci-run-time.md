# Whole run far over its time aim on the extracted core

The first whole run with every bench on the extracted lna_core (.ci/run on a clean clone, 8 cores) took about 55 minutes for the 69 cal transients alone, each a DC search and a 3 us transient. The chain transients at -40 C, tt and slow, were still running after 21 minutes each, where the first cut's chain took a few minutes. The run had not finished 79 minutes in, against an aim of 30 minutes and a CI limit of 120.

The cause is not yet isolated. Two changes meet in these decks: the extracted core adds several hundred capacitors and the wiring's series inductors, and the regulated sense mirror adds a fast local loop. The chain deck's forced time points and the cal deck's reltol of 1e-3 were set for the first cut and have not been revisited. The next step is one chain run at tt and -40 C with the schematic core against the extracted one, and one with the mirror's loop held, to see which of the two sets the step.
