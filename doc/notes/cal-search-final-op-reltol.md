# Final operating point of one mismatch sample at fast

## Failure

After Rsense and the DAC's reference units were redrawn 6 by 128.2 um, the cal bench's DC search of mismatch sample 11 at fast and 85 C found code 33, and its last operating point (cal_en low) failed: dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last in Q1's sixth unit with 'timestep too small' (`signoff sim signoff/gurwave.toml cal --corner fast`). The row bias_error_mismatch then had no value for that sample. The 19 other samples and every trial code of sample 11 converged.

## Cause

It is the same fragile point as in the note "Final operating point of the DC search at -40 C": with the mirror's output leg off, Newton wanders and the HBTs' self-heating does not survive it. The larger devices draw new mismatch values, which put this sample on a code where the default tolerances failed. Rsense's thermal network is not the cause, since the same deck failed with it off. With the sample's deck rerun alone, code 34 converged, code 33 with cal_en high converged, and gear integration for the transient operating point did not help.

## Fix

The cal bench's search deck runs at reltol = 1e-4, with which the same point converges by dynamic gmin stepping and the search takes 12 s. The search's trial points and code are unchanged for that sample. The RF benches' searches keep the default, since they run no mismatch samples.
