# DAC linearity from a DC sweep

## Failure

A `dc` sweep of a code source (behavioural sources decoding it into code5 to code0) gave steps of 1.2 LSB and 0.4 LSB around some codes at tt, and a DNL of 0.2 LSB at the MSB transition.

## Cause

Each sweep point starts from the previous solution, and with the default reltol of 1e-3 the master emitter voltage was accepted up to 6 mV (3 LSB) away from the converged value. Tightening reltol to 1e-6 in the sweep still left steps of 2% of an LSB that alternate with bit 0.

## Fix

The linearity is measured with one operating point per code (alter the code source, op, print), with reltol of 1e-5. The steps are then uniform to 0.05 LSB. A trim search that reads the code from DC solutions must use separate operating points in the same way.
