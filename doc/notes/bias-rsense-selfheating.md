# Rsense self-heating during the trim

## Failure

With the kit's rsil thermal network switched on (`sw_et = 1`) on Rsense, the trim settled up to two codes low, and Ic1 fell to as much as 2.0% below its target (fast, -40 C) once cal_en had fallen. No bench showed it before, because the network is off by default, Magic writes an rsil with its w and l only, and the cal bench's target copy carried the full current with its network off as well.

## Cause

While cal_en is high, the replica's whole current flows in Rsense, so it dissipates (vref / 2)^2 / R: 2.4 mW at tt and 27 C and 3.4 mW at fast and -40 C. The kit's model gives the 2 by 42.15 um device 1460 K/W and a thermal time constant of 74 ns, well inside a bit's 240 ns, so Rsense is 2.6 to 4.9 K hot at each decision. At +3100 ppm/K (3860 ppm/K of its resistance at -40 C), V(sense) at a given code rises by 0.7 to 2.0%. The search stops at the code at which the hot resistor reads half, and Ic1 keeps that code after cal_en has fallen and Rsense has cooled, so it ends low by the same fraction, rounded to the LSB of about 0.93%.

## Fix

Rsense is 6 um by 128.2 um, nine times the area at the same resistance (150.57 ohm against 150.56 ohm at tt and 27 C). The length is 1.4% more than three times the old one, because the contacts' share of the resistance falls with the width. The device then has 194 K/W and a time constant of 89 ns. The DAC's 20 reference units are drawn the same way, so that they still track Rsense. Each of them carries 0.2 mA (6 uW), so their heating is left out.

Every bench that simulates Rsense runs its thermal network. Because its instance name changes with each drawing, Rsense is found by its nets as the one rsil of lna_core with a terminal on sense, and a bench fails if it finds none or more than one. The Tcl benches (sparam, noise, esd, cal, supply, model) include a copy of the simulated netlist with `sw_et=1` on that line. The plain decks (chain, refloop, core) write ngspice's expanded listing, look the device up in it and alter its `sw_et` before the first analysis. The trip bench's copy of Rsense carries `sw_et=1` on its own line. The RF benches and the cal bench print Rsense's temperature rise at the search's last decision (rsense_rise_k) and fail on a rise of zero, which would mean that the network never reached the device.

The cal bench's target copy is driven at a hundredth of half (6 mV, 40 uA), and its current is scaled back by 100. It carries `sw_et=1` and warms by 0.05 mK, so it sits at the run's temperature. The rsil's voltage coefficient moves its resistance by less than 1 ppm between 6 mV and 0.6 V. The core bench takes its target from the same kind of copy.

## Runs

Each figure comes from `signoff sim signoff/gurwave.toml cal --corner CORNER --samples 0`, run with the thermal network on and again with the bench's netlist step left out (network off, not committed). The low-rail point (1.82 V and 1.02 V) runs at the corner's own temperature (27 C at tt, -40 C at slow, 85 C at fast). The rise is the cal bench's rsense_rise_k. The shift of V(sense) is read in the DC search at the trial code nearest half that both runs tried. The codes are those of the clocked trim, with the DC search's in brackets where they differ, and the Ic1 error is signed, (Ic1 - I_t) / I_t.

Rsense of 2 by 42.15 um, as drawn before:

| Corner | Point | Rise (K) | V(sense) shift | Code, off to on | Ic1 error, off to on |
|---|---|---|---|---|---|
| tt | -40 C | 4.33 | +1.70% | 36 to 34 | +0.46% to -1.40% |
| tt | 85 C | 2.93 | +0.78% | 39 to 38 | +0.26% to -0.54% |
| tt | 1.82 V, 27 C | 3.43 | +1.08% | 38 to 37 | +0.26% to -0.74% |
| slow | -40 C | 3.71 | +1.52% | 37 to 35 (36) | +0.21% to -1.62% |
| slow | 85 C | 2.56 | +0.68% | 42 to 41 | +0.35% to -0.62% |
| slow | 1.82 V, -40 C | 3.86 | +1.51% | 37 to 36 | +0.00% to -0.85% |
| fast | -40 C | 4.89 | +1.99% | 35 to 33 | -0.16% to -2.02% |
| fast | 85 C | 3.38 | +0.91% | 37 to 37 (36) | -0.29% to -0.29% |
| fast | 1.82 V, 85 C | 3.34 | +0.90% | 38 to 37 | +0.13% to -0.86% |

Rsense of 6 by 128.2 um:

| Corner | Point | Rise (K) | V(sense) shift | Code, off to on | Ic1 error, off to on |
|---|---|---|---|---|---|
| tt | -40 C | 0.57 | +0.22% | 36 to 35 (36) | +0.46% to -0.52% |
| tt | 85 C | 0.39 | +0.10% | 39 to 39 | +0.26% to +0.26% |
| tt | 1.82 V, 27 C | 0.46 | +0.14% | 38 to 38 | +0.26% to +0.26% |
| slow | -40 C | 0.51 | +0.20% | 37 to 37 | +0.22% to +0.22% |
| slow | 85 C | 0.34 | +0.09% | 42 to 42 | +0.36% to +0.36% |
| slow | 1.82 V, -40 C | 0.50 | +0.20% | 37 to 37 | +0.01% to +0.01% |
| fast | -40 C | 0.66 | +0.26% | 35 to 35 | -0.16% to -0.16% |
| fast | 85 C | 0.45 | +0.12% | 37 to 37 | -0.30% to -0.30% |
| fast | 1.82 V, 85 C | 0.45 | +0.12% | 38 to 38 | +0.12% to +0.12% |

The shift of V(sense) agrees with the device alone at 0.6 V within 0.02% at the new size and 0.07% at the old. Alone, the new device's shift is 0.09 to 0.26% over the three corners at -40, 27 and 85 C.

At the new size the shift stays under 0.3%, but it still costs a whole code where the target lies that close above a decision level. At tt and -40 C the DC search kept code 36 with 0.42 mV below half, and the clocked trim dropped it, within the trim_agreement row's 1 LSB. At tt and 27 C, the case of finding 37 of the design review (code 38 and +0.61% with the network off, 36 and -1.22% with it on, at the old size), the clocked trim settled on 38 with Ic1 0.66% above its target (`signoff sim signoff/gurwave.toml cal --corner tt --at temp=27 --samples 0`). The DC search there found 37, because at code 38 V(sense) read 0.15 mV above half, against 0.71 mV below it with the old Rsense and the network off (esd bench, tt, 27 C).

The larger devices add capacitance. Over the three corners at -40, 27 and 85 C, the comparator's trip point is unchanged at 0.142 mV worst (trip bench), and the reference loop's phase margin fell by about 0.6 degrees to 57.0 degrees at fast and -40 C (refloop bench); the reference units' capacitance is the only change in that loop. The comparator's four series rsil units ahead of sense carry no current and stay 2 um wide.

The mismatch run at fast (`signoff sim signoff/gurwave.toml cal --corner fast`, 20 samples at 85 C, with the network on) keeps bias_error_mismatch: the worst sample is 14, with Ic1 4.70% below its target, against an error of 4.79% for the same sample before the change (CI run of commit 90fd0e9), and every sample has a figure. The network raised Rsense by 0.43 to 0.47 K in those samples. Tt and slow were not run with mismatch.

## Error budget

Rsense's self-heating during the trim, with the kit's rsil thermal network on and Rsense 6 by 128.2 um, raises Rsense by 0.09 to 0.26% at the decisions (0.34 to 0.66 K), most at fast and -40 C, where the power is highest and the relative coefficient is largest. It is systematic and one-sided: the trim's decision levels move up by that fraction, so Ic1 settles low by it, and where the target lies within it above a level, the code is one LSB lower. The budget counts it as 0.3% worst on Ic1's low side, next to quantisation's half LSB, and against the supply term, which raises Ic1.
