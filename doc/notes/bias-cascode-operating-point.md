# Cascode bias and the operating point at 2.1 V

## Failure

With the DAC sources cascoded from a weak gate bias, the supply bench at slow devices, fast passives and -40 C trimmed at 1.75 V and then found no operating point at 2.1 V (code 39). Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with NaN in every node. Operating points of the whole circuit from scratch, with the trim code held, failed at 3 to 14 of the 14 codes 32 to 45 at 2.1 V for that corner, and at up to 4 of 28 at tt with 2.0 and 2.1 V, depending on the variant. None failed at 1.75 or 1.9 V. The design as drawn before, and the new OTA with uncascoded sources, failed at none of the points tried (84 at slow devices with fast passives, tt and tt at -40 C).

## Cause

The failure is Q1's and the replica's self-heating: the same failing point converges with selft = 0 on those units, and a DC sweep of vcc from 1.75 to 2.1 V from a converged point runs smoothly, so the operating point exists and only the path to it fails. The cascode gate bias then drew about 5 uA from a PMOS diode and rhigh resistors. With its gate held by an ideal source at the solved voltage, the failing point converged, and so it did with ten times the bias current. A node that weak is not set while the solver's shunts are large, so every cascode starts fully on and the DAC drives vb and the HBTs hard in the first steps.

## Fix

The cascode gate bias takes 20 DAC units, a third of the reference current, through an NMOS mirror, below a diode of 20 units and an rsil of about 5 kohm. With it no operating point failed in 196 points from scratch (codes 32 to 45 at 2.0 and 2.1 V at tt, fast at 85 C and fast at -40 C, and at 1.75 to 2.1 V at slow devices with fast passives and at slow, both at -40 C), nor in any run of the supply, refloop, cal and chain benches since. That design, attempt 5 of the note on the supply crossing, was not kept, because the mismatch row missed with it.
