# Ballast substrate capacitance resonated with the degeneration inductor

The first cut drew each Q1 ballast as rsil 1 um wide and 114 um long. Each resistor has about 8 fF to the substrate, and the RF bypass caps tie both ends of every ballast together in band, so roughly 100 to 200 fF hangs from the emitter node to vss. With a 40 pH degeneration inductor this resonated near 57 GHz. The first stage then showed a negative input resistance (-1.8 ohm at 60 GHz) and its gain collapsed in band, while a 20 pH inductor moved the resonance to about 85 GHz.

The ballasts are now 0.5 um wide and 57 um long (800 ohm, about 2.7 fF each), and the degeneration is 13 pH. The stage input is then resistive across the band and the resonance lies above 120 GHz. Note that the drawn emitter array adds wiring inductance in series with e_return's inductor, so the extracted core must be checked for this resonance again.
