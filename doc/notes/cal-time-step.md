# Whole-chain transient too slow for the trim

## Failure

The first cal bench took 105 s for the first 300 ns of its 3 us run at tt, with about 21,000 time points, which would have put each trim run near 20 minutes.

## Cause

With reltol of 1e-4 the local truncation error of the many small-signal nodes of the RF path and the bias network held the step near 14 ps throughout, not only at the clock edges.

## Fix

The cal and chain decks use gear integration with reltol of 1e-3. The cal run at tt now takes about 90 s for 3 us, at about 110 time points a clock cycle. The trimmed current was not compared with a whole run at 1e-4, because that run was stopped. The chain deck still forces points every 0.25 ps inside the tone window.
