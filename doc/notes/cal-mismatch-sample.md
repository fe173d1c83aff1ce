# Mismatch sample 10 at slow

## Failure

In the first cut, slow sample 10 of the mismatch run stopped with 'timestep too small' at 300 ns, in a Q1 unit's self-heating during the ramp at -40 C, so bias_error_mismatch had no figure.

## Cause

The same start-up hazard as at tt and 85 C: vb was held near 0.2 V by a 4 uA start-up leak against about 9 pF of decoupling until the reference OTA had slewed, and then every HBT started from zero current at once.

## Fix

The start-up device described in the note on HBT start-up keeps a few tens of microamperes in every HBT from the ramp on, with selft still on for Q1 and the replica. Sample 10 at slow (seed 10, slow corner at -40 C, run with the cal bench's command and the corner's mismatch header) now runs to a figure: ic_error_pct of 2.54%, code 32, calib_cycles 80.6, rep_c's lowest value 1.554 V and the replica cascode's Vce 0.678 V.

Note that the DC search and the transient are two ngspice runs of different netlists, so under mismatch they need not draw the same values for each device, which is the likely reason that their codes differ in this sample (29 and 32). This was not checked device by device. The code agreement is judged without mismatch.

## Integration method on the compact drawing

On the compact drawing of lna_core the cal transient stopped with 'timestep too small' in a Q1 unit's self-heating under each integration method in turn. Gear stopped tt sample 10 at 2.09 us. Plain trapezoidal integration stopped fast at 85 C and fast samples 12, 13 and 20 between 155 and 170 ns, just after the rails' ramp. Damped trapezoidal integration (xmu of 0.4) ran all of these, and all 40 samples at tt and slow, but stopped fast sample 11 at 170 ns. A maximum step of 0.2 ns did not help, because with it the fast run at 85 C stopped at 1.61 us instead. Every one of these cases finished under at least one of the two methods, and the currents agreed within 0.01% where both finished (fast at 85 C: 0.290% under gear, 0.294% damped).

The cal bench now runs damped trapezoidal integration and, only where that stops on a too small time step, runs the transient again under gear. It prints transient_retries, and the bench fails if both stop. In the 20-sample run at fast (signoff sim of the cal bench, fast corner, 20 samples) sample 11 was run again and every sample gave a figure, the worst 4.79% at sample 14, whose clocked trim ended one code below the DC search's.
