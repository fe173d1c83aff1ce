# Trim decided on an unsettled sense voltage at the slow corner

## Failure

On the whole circuit at the slow corner and 27 C, the clocked trim ended on code 48 where the DC search reached 40, and Ic1 settled 7.61% above its target, against 5% (rows bias_error_room, 7.61%, and trim_agreement_room, 8 LSB; `signoff sim signoff/gurwave.toml cal --corner slow --at temp=27 --samples 0`). bias_error_low_rails read 7.41% at the same temperature. The trim made at 1.83 V and 1.10 V at slow and 85 C, with the clock from a kit buffer and kit inverters on the logic pins, ended on code 48 against 43 and read 5.59% once the rails had risen to 1.9 V and 1.14 V (rows bias_error_held_rails and trim_agreement_held_rails; `signoff sim signoff/gurwave.toml cal_held --corner slow --samples 0`). The locked rows at -40 and 85 C had passed, because there the lag stayed just inside each decision's margin.

## Cause

The output device Mout (240 units of 10u/0.5u, about 2.6 pF of gate) took its gate from the gate bus pgm only through the cal transmission gate (2u/0.45u and 2u/0.4u). At ss and 1.9 V both halves run near threshold with pgm near 1.16 V, so after the search's large code steps the output gate, and with it sense, still lagged the code by several LSBs at the end of the 12-cycle bit. At the bit-4 trial the comparator saw sense 3.2 mV below half, where the settled value is about 40 mV above.

## Attempts

1. Both switch halves ten times wider (80 um), nothing else changed. Both trims then reached the search's code (slow 27 C: code 40, 0.43%; held rails: code 43, 1.23%), but a whole signoff run failed: the DC search's last operating point (cal_en low) had no solution in 50 of the 60 mismatch samples, in the cal bench at fast and 85 C, and in the sparam, noise, esd and model benches at several corners, tt and 27 C among them, so two faults could not be judged either.
2. That last operating point was then run alone, at 3 corners, 3 temperatures and codes 35 to 44, for several sizes: the PMOS half at 40, 60, 80 or 100 um with the NMOS half at 2 um, both halves at 20, 40 or 80 um, and the pull-up Moff at 2 um or as wide as the PMOS half. Every wide variant failed somewhere (the best, 80 um with Moff 80 um, at tt and 27 C at codes 37 and 38; 100 um at slow and 27 C at four codes), and the junction areas alone decided some points. ngspice's KLU solver, a 1 Gohm shunt, gmin 1e-10, reltol 1e-4, a gmin factor of 3 or 1.5, source stepping alone and a transient operating point with 10 ns steps each mended some failed points and failed others. A clamp from the output leg's middle node to sense and a stronger pull-up in the cal_en level shifter did not help either. Forcing the level shifter's nodes with ideal sources did, which points at the cause below.
3. With cal_en low, Newton has to flip the level shifter's chain, and while it is half flipped a wide switch ties pgm to the output gate, which the pull-up drives to vcc. pgm is the regulated node of the replica's loop, and the replica's self-heating does not survive the excursion ("trouble with xqr_6" in every failed log). A narrow switch disturbs pgm too little to matter, which is why the first design converged.

## Fix

Mout's gate is on pgm itself, so it follows every trial code as Mdio does and nothing is left to settle. The leg is switched at its cascode instead: the same transmission gate (2u devices) takes the cascode Mocas's gate (vcg) from vcas while cal_en is high, and a pull-up takes it to vcc after it, which turns the leg off. Nothing that switches touches pgm. Mout then holds the leg's middle node at vcc with the leg off, so the 1 Mohm rhigh that held that node (note "Final operating point of the DC search at -40 C") is gone.

Cutting the leg's current now moves Mout's gate charge on pgm, which is what the gate switch had been put there to avoid (note "Sense mirror regulation and the cal_en step"). With a 2u/0.4u pull-up, rep_c fell to 1.361 V after calib_done at slow and 27 C (vcc 1.9 V, so about 0.19 V below its level). The pull-up is 2u/5u, so vcg ramps to vcc over a few hundred nanoseconds, which the mirror's loop follows: rep_c's lowest value is then 1.509 V at slow and 27 C and 1.695 V at fast and -40 C (vcc 2.1 V), about 40 and 55 mV below its level, and Ic1 settles 223 and 128 ns after calib_done (cal bench, `--samples 0`, those corners).

The last operating point then converged at all 90 points of the grid above, in 2 to 13 s each, with either pull-up. Both failing cases pass on the cal and cal_held benches (slow and 27 C: code 40 as the search, 0.43%; held rails, run with the 2u/0.4u pull-up: code 43 as the search, 1.23%). The mirror loop's phase margin moved from about 87 to about 85 degrees (refloop bench at tt, slow and fast), since pgm now carries both gates. The figures at every corner, the mismatch samples among them, are in the CI run named in the README.
