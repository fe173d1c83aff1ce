# Noise figure at the slow corner is above its limit

At ss, hbt_wcs, res_wcs and cap_wcs, 85 C and 1.9 V, the trimmed 2.2 mA is shared by twelve Nx=1 units, so each emitter carries about 0.18 mA. There the npn13G2 reaches an fT of only about 100 GHz (about 160 GHz per unit at 0.25 mA and 27 C), well below the 240 GHz that the budget assumed. The first stage alone then has an NFmin of 5.4 dB at 64 GHz, and with the pad and coupler in front the chain reads 8.8 dB against the 7.5 dB limit, while tt reads 5.7 dB.

This is not fixed within the fixed interface. Matching cannot recover it, because the chain is already within about 0.5 dB of the front loss plus the stage's NFmin. The levers are a higher current density in Q1 or more current at hot. A variant with six units of 400 ohm ballast, with the passives re-tuned, gave 5.2 dB at tt and 7.6 dB at slow and 85 C. Fewer units would require the replica mismatch budget to be derived again. Stage-1 NFmin at slow and 85 C with 2.2 mA is 5.4, 4.6, 4.2 and 3.8 dB at 64 GHz for 12, 8, 6 and 4 units.
