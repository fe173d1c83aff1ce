# First-stage headroom and noise at the slow corner

The first cut biased the cascode bases from a 5.0 over 20.0 kohm divider of vcc. At ss, hbt_wcs and 85 C this left cascode_bias at 1.395 V, Q1 at a Vce of 0.387 V with its base-collector junction forward-biased by 0.379 V, and the noise bench read 8.82 dB at 64 GHz (noise bench, slow, 85 C).

## Cascode bias

A base held at vcc - 0.15 V does not meet the headroom table at a 1.8 V rail. With that bias from an ideal source in a trial deck, Q1's Vce was 0.550 V and its base-collector forward bias 0.340 V at slow and -40 C, while the replica cascode's Vce was 0.582 V at slow and 85 C, with rep_c held at vcc - 0.35 V. Q1 needs the base above about 2 Vbe - 0.1 V when cold, and the replica cascode needs it below about vcc - 0.95 V + Vbe when hot. At 1.8 V the window is about 50 mV wide at either end, and it moves down by about 1 mV/K with Vbe, so the bias must follow Vbe and not vcc alone.

cascode_bias now comes from a stack of two diode-connected Nx = 8 HBTs over 1.15 kohm, fed from vcc through 880 ohm. The base sits near vcc/2 plus one Vbe of the stack, so it falls by about 0.12 V from -40 to 85 C and rises by half of any change of vcc, where the window is wide. The stack draws about 0.1 to 0.2 mA. QC1 and the replica's cascode QCR are Nx = 8, and QC2 stays Nx = 4.

Headroom at vcc of 1.8 V, at the trimmed code, in trial decks with rep_c held at vcc - 0.35 V:

| Figure | Floor | Worst | Where |
|---|---|---|---|
| Q1 Vce | 0.6 V | 0.621 V | slow, -40 C |
| Q1 base-collector forward bias | at most 0.3 V | 0.268 V | slow, -40 C |
| QC1 Vce | 0.6 V | 0.963 V | fast, 85 C |
| Replica cascode Vce | 0.6 V | 0.616 V | fast, 85 C |
| QC2 Vce | 0.6 V | 0.979 V | fast, 85 C |
| Q1 and replica ballast | about 200 mV | 196 to 198 mV | every corner |

At the corners' own rails the RF benches print the same figures. At slow and 85 C (1.9 V) they read Q1 Vce 0.683 V, forward bias 0.083 V, QC1 1.017 V, replica cascode 0.670 V and cascode_bias 1.662 V (noise bench, slow, 85 C).

## Noise breakdown at slow, 85 C and 64 GHz

The shares of the excess noise factor come from the per-device noise of a .noise run at 64 GHz in a deck outside the configuration with rep_c held at vcc - 0.35 V. Its totals agree with the noise bench within 0.01 dB.

| Contributor | First cut (8.82 dB) | Now (7.67 dB) |
|---|---|---|
| QC1 | 51.8% | 40.8% |
| Q1, twelve units | 25.1% | 31.3% |
| Coupler | 11.2% | 15.7% |
| Q2 with QC2 and its ballasts | 6.9% | 5.4% |
| match_in | 1.9% | 3.3% |
| match_mid | 2.0% | 2.4% |
| match_out and the 50 ohm load | 0.9% | 0.8% |
| e_return | 0.2% | 0.2% |
| Q1 ballasts, bypass capacitors, replica, cascode bias | under 0.1% | under 0.1% |

QC1's share is mostly its collector shot noise and base resistance, which reach the output through the capacitance of the node between Q1 and QC1 (the twelve Q1 collectors' substrate capacitance, QC1's emitter and the 8 fF wire estimate). Removing that wire estimate alone lowered the noise figure by 0.24 dB, and a larger cascode adds more capacitance than it removes base resistance.

## Noise figure still above the limit

The nf row needs 7.5 dB and the schematic target is 6.5 dB. Each attempt below was run at slow, 85 C, with the noise figure the highest over 57 to 64 GHz.

| Attempt | Change | Noise figure |
|---|---|---|
| 1 | Stack bias, QC1 and QCR Nx = 8, first-cut passives | 7.90 dB |
| 2 | QC1 Nx = 4, Nx = 10, and two Nx = 8 in parallel | 8.34, 7.93 and 8.70 dB |
| 3 | Shunt inductor 110 pH, first collector load 220 pH, three Q2 units | 7.67 dB (trial), 7.66 dB (noise bench) |
| 4 | As 3 with Rsense 150 ohm and 600 ohm ballasts, trial deck | 7.20 dB, S21 15.9 dB |
| 5 | As 3 with Rsense 133 ohm and 533 ohm ballasts, trial deck | 7.05 dB |

The input match moves the worst point by less than 0.1 dB, because the noise figure rises by about 0.9 dB across the band with the HBT's falling gain, whatever the source impedance. Current is the lever left. Rsense of 150 ohm meets the row with 0.3 dB to spare, and it raises the first stage and the replica by a third (about 4 mW more at typical, within the 28 mW row). The lna_core schematic keeps 200 ohm and 800 ohm ballasts until Rsense, the DAC's reference resistor and the cal bench's copy change together.

Every other RF row is met at every corner and temperature in the trial decks. Below 85 C the noise figure is 6.34 dB or less (tt, 85 C), S21 is at least 14.2 dB (slow, 85 C), S11 at most -16.6 dB, K at least 1.80 (fast, -40 C) and |delta| at most 0.979.
