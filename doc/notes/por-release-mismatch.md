# Reset release point under device mismatch

## Failure

With device mismatch on the datasheet's 1 ms ramp to the slow corner's 1.9 V and 1.14 V, one sample in 30 never released the reset at 27 C and one at 85 C, so the trim never ran. The start-up rows run the por bench without mismatch, and the mismatch rows run the cal bench, whose 100 ns ramp overshoots a release point above the rail's minimum before the detector has decided, so no bench combined mismatch with the slow ramp.

The new bench por_mismatch (benches/startup.tcl) runs the reset alone with mismatch, rst_n loaded by four kit inverters on vddl, on two transients: both rails ramped in 1 ms to the corner's own and held 400 us, and vcc ramped from 0 to 2.1 V in 200 us with vddl at 1.26 V. On the design before the change, `signoff sim signoff/gurwave.toml por_mismatch --corner slow,tt,fast --at temp=-40,27,85 --samples 30` gave:

- row startup_mismatch_edges (the release alone, once): missed at slow, 27 C and 85 C (one sample each with no edge);
- row startup_mismatch_vcc (release on the 2.1 V ramp at most 1.9 V): missed, 1.918 V at slow and 27 C and 1.932 V at slow and 85 C;
- standard deviation of the release point 32 to 47 mV over the nine corner and temperature points, the mean 1.80 to 1.82 V, so 1.9 V lay 1.8 to 2.9 standard deviations above the mean.

## Cause

The vcc detector compares half of vcc with the reset's own 0.90 V reference vbg, so the release point moves by twice any error of vbg or of the comparator's offset. A DC sweep of the reset alone at slow and 27 C over 120 samples (vcc at which the detector's output turns, with vbg and the comparator's input difference read there) gave a release-point deviation of 40 mV, of which vbg made 37 mV (18 mV on vbg) and the comparator's offset 11 mV (5.6 mV at its input). With the HBTs' mismatch off, vbg's deviation fell to 5 mV.

The kit draws each npn13G2 instance's area with a deviation of 10%, whatever its Nx. The delta-Vbe core had one unit against eight, so its Vt ln 8 (54 mV) carried an error of Vt times 10.6%, 5.1% of the PTAT current, and the PTAT share of vbg turned that into 18 mV.

## Attempts

1. The unit count raised to 4 against 16 with the branch currents in a ratio of 4 (mp1 four units) and the output mirror doubled (k = 2) from a 0.55 uA branch, with 8 um by 16 um mirror units: the deviation fell to 16 mV at slow and 27 C, but the start-up pulled p down and vbg overshot to 1.79 V on the 1 us ramp at tt and 27 C, so no corner released the reset within the por bench's 4 us. Smaller mirror units (4 by 8 um and 6 by 12 um) and a weaker start-up transistor (5 to 40 um long) still overshot to 1.07 to 1.41 V and released 2.3 to 3.7 us after the ramp began, against 1.1 to 1.5 us before, which the cal bench's 3 us run cannot take. With the start-up transistor 40 um long the reset released while vbg was 0.04 V.
2. The start-up sensed at n1r (the core's diode node) in place of vbg: no overshoot, but on the 100 ns ramp the reset released before vbg had risen (vbg at 0.02 V at fast and -40 C), because the comparators read a missing vbg as every rail good.
3. Branch currents of 1.1 uA in the qb branch and 4.4 uA in the qa branch (k = 1, r = 4), mirror units as before: start-up and release times as before the change, but the reset drew 20.7 uA against the plan's 20 uA. With r = 3 (3.3 uA, ln 12) it drew 19.6 uA and the deviation was 20 mV at slow and 27 C and 23 mV at slow and 85 C. A breakdown at slow and 85 C over 150 samples, each group's mismatch alone: HBTs 19.6 mV (qc alone 5.5 mV), the PMOS mirror 11.0 mV, the comparator 3.9 mV, the resistors 2.8 mV.
4. The core of the fix below without the two start-up parts: every mismatch run released once, with a deviation of 11 to 16 mV, but on ramps between 1 us and 30 us long the reset let go with the larger core's vbg still rising, at 1.49 V on a 3 us ramp and 1.15 V on a 10 us ramp (fast, 85 C), because the comparators read a missing vbg as every rail good. The design before the change had the same weakness with a faster core: 1.705 V on a 2 us ramp at fast and 85 C. A hold on the release until vbg passes the start-up's off point, alone, released 0.3 to 0.5 us later on the 100 ns ramp, which the cal bench's 3 us run cannot take at slow; with the release delay shortened to 200 kohm as well, the lowest release on those ramps was 1.62 V. With the follower mk below and the 300 kohm delay, the release came 0.2 us later than before the change at slow and the lowest was 1.757 V, which the chain bench's tone at 3.4 us could not take at slow and -40 C.

## Fix

In cells/por.sch:

- 8 qa units against 32 qb units at a third of qa's current (mp1 three units), Vt ln 12 across rp (115 um of rppd, 60 kohm, 1.1 uA);
- each mirror source on 350 um of rppd (180 kohm, about 0.2 V; three in parallel for mp1), which took the mirror's share at slow and 85 C from 11.0 to 3.7 mV;
- the start-up transistor ms 5 um long, so that the larger core does not overshoot;
- the comparators' pairs 8 um by 4 um and loads 2 um by 4 um (2.0 mV of offset at the input);
- r10 33 kohm in place of 25 kohm, which lowers the rising point by about 1% to the middle of 1.7 to 1.9 V;
- ms3 holds the release delay's node low while su is high, that is until vbg has passed the start-up's off point, and the follower mk (gate su, source vbg) lifts vbg to that point while the start-up is on; the release delay is 250 kohm (three 160 um units) in place of 300 kohm.

The reset draws 19.6 uA at tt and 2.1 V (the plan allows 20 uA); vbg stays within 2 mV from 1.5 to 2.1 V of vcc at slow and -40 C. Without mismatch, over tt, slow and fast at -40, 27 and 85 C, the reset released 0.51 to 0.87 us after a 100 ns ramp began (0.45 to 0.77 us before the change) and 1.21 to 1.63 us after a 1 us ramp began (1.11 to 1.50 us before); the lowest release over ramps of 1, 2, 3, 5, 10 and 30 us was 1.701 V (fast, 85 C, 3 us), against 1.705 V before the change. The chain bench's tone now starts at 3.5 us, 0.1 us later, so that calib_done at slow and -40 C keeps more than 100 ns before it.

`signoff sim signoff/gurwave.toml por_mismatch --corner slow,tt,fast --at temp=-40,27,85 --samples 30` on the core of the fix (before ms3, mk and the shorter delay, which leave the DC release point alone): every run released once; the release point's deviation was 11 to 16 mV, the highest release on the 2.1 V ramp 1.840 V and the lowest on the 1 ms ramp 1.745 V; the nearest mean lay 5.5 deviations below 1.9 V (slow, 85 C, 2.1 V ramp) and 5.1 above 1.7 V (fast, 85 C, 1 ms ramp). The same bench at slow on the whole fix gave deviations of 10.8 to 16.1 mV and a highest release of 1.838 V. A DC sweep without mismatch gave 1.78 to 1.80 V rising and 1.74 to 1.76 V falling over the nine points.

The rows that trim at the rails where a slow ramp lets the reset go moved down with it by 10 mV: bias_error_low_rails to 1.81 V and 1.02 V, bias_error_held_rails and trim_agreement_held_rails to 1.82 V and 1.10 V.

## A solver stop on the way

Under gear at reltol 1e-4, 3 to 4 of 270 mismatch runs (before and after the change alike) stopped on a too small time step in one of the reference's HBTs as a detector switched. Gear at reltol 1e-3 stopped a different run; trapezoidal integration and a 0.25 us step finished all of them. The bench runs gear and runs a stopped transient again under trapezoidal integration, which it prints as transient_retries; both stopping fails the bench.

## Not run

The crossing record (make crossings) and the supply crossing were not rerun on the new reset. The DC sweeps, the group breakdowns and the ramps between 100 ns and 30 us above were run on the reset alone by scripts outside the project; no bench holds them, and none of them had mismatch except the DC sweeps and the breakdowns.

## CI run

The CI run of commit f481a3d (27 minutes, 203 minutes of processor time) met the three new rows: one edge in each of the 90 runs, the highest release 1.838 V on the 2.1 V ramp (slow, 85 C, sample 10), the mean plus three standard deviations 1.859 V; 2 of the 90 runs were run again under trapezoidal integration. Without mismatch the por bench released at 1.78 to 1.80 V and 1.00 to 1.01 V on the 1 ms ramp. bias_error_low_rails read 0.91%, bias_error_held_rails 1.23% and trim_agreement_held_rails 0 LSB; the worst mismatch sample of the trim was 4.36% (tt, sample 8, one code above the DC search), against 4.41% in the run before, with the draws of every block moved by the reset's new devices.
