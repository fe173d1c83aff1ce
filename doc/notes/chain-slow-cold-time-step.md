# Whole-chain transient stopped at slow and -40 C

## Failure

In the CI run of the change that recorded the crossings, the chain deck at slow and -40 C stopped with 'timestep too small' at 595 ns, during the 1 us ramp of the rails, in a Q1 unit's self-heating (xq1_3). The main row had no figure there.

## Cause

The same numerical hazard as in the cal transient on the compact drawing (note on mismatch sample 10 at slow): every Q1 unit turns on from a few tens of microamperes while the rails ramp, and gear integration cut its step there until it gave up.

## Fix

The chain deck now runs trapezoidal integration. The same run at slow and -40 C finished in 257 s under each of three settings and gave gain_db of 21.21 dB under trapezoidal integration, 20.89 dB with xmu of 0.4 and 20.57 dB with xmu of 0.3, so the damped variants that the cal bench uses read the 60.5 GHz tone low, and the chain keeps the undamped method. All seven chain runs then gave a figure (signoff sim of the chain bench at tt, slow and fast): 12.91 dB at slow and 85 C is the lowest gain, and the power at tt is 23.98 mW.
