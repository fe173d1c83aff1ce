# Trim search ran at twice the clock rate

## Failure

In the first cal run at tt, calib_done rose 40.4 clock cycles after rst_n instead of about 80, and each bit was held for 6 cycles instead of 12. The standalone trial of the logic, driven by an ideal 100 ps clock, had counted correctly.

## Cause

The adc bridge in front of d_cosim had two thresholds, 0.35 and 0.65 of vddl, and it reports an unknown state between them. The clock from clock_buffer spent a few time steps in that band on each edge, so Icarus saw 0 to x and then x to 1, which are two positive edges. The ideal clock of the trial had crossed the band within one step.

## Fix

The bridge has one threshold at half of vddl (in_low equal to in_high), so the clock never reads as unknown. The cal bench now reads 80.4 cycles at tt.
