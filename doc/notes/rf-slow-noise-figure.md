# Noise figure at the slow corner is above its limit

At ss, hbt_wcs, res_wcs and cap_wcs, 85 C and 1.9 V, the first cut read 8.82 dB at 64 GHz against the 7.5 dB limit, while tt at 85 C read 6.95 dB (noise bench). The trimmed 2.2 mA is shared there by twelve Nx = 1 units, about 0.18 mA each.

The cause was the first stage's headroom, not Q1's current density. The divider put the cascode bases at 1.40 V, so Q1 sat at a Vce of 0.39 V with its base-collector junction forward-biased by 0.40 V, and the Nx = 4 cascode QC1 added its base resistance and collector noise on the node between Q1 and QC1. A noise breakdown at 64 GHz gave QC1 52% of the excess noise factor, Q1 25% and the coupler 11%. A single Nx = 1 unit's NFmin at 64 GHz moves only from 2.45 to 2.33 dB between 0.18 and 0.35 mA at slow and 85 C, so fewer, denser units are a second-order lever, and they cost the replica's matching.

The cascode bias, the cascode's size and the match were reworked as described in the note on first-stage headroom and noise at the slow corner, which also gives the breakdown after the change and the attempts since.
