# Sense mirror cascode bias at the fast corner

## Failure

The first cut biased the wide-swing cascode gate (vcas) from a 4/2 um PMOS diode and an rhigh resistor. At fast and 85 C the diode-side cascode Mdcas ran in triode (Vds of 0.11 V against a Vdsat of 0.20 V at 3 mA), and n1 and n2 differed by 40 to 70 mV.

## Cause

rhigh has a temperature coefficient of -2300 ppm/K, so the bias current rose at 85 C while the PMOS threshold fell. vcas stayed near 0.80 V, but rep_c rose to 1.42 V because the wide mirror diode needs little gate drive at that corner, and Mdcas saturates only while vcas stays above rep_c minus its threshold.

## Fix

The bias resistor is rppd (about 89 kohm, +170 ppm/K) and the bias diode is 8/2 um. vcas is now 0.79 V at slow, 0.92 V at tt and 1.05 V at fast, and every cascode and main device is saturated from 2.2 to 4.4 mA at all three corners. The smallest margin is Mdio at slow and -40 C (Vds of 0.19 V against a Vdsat of 0.17 V at 3.35 mA).

This mirror has since been replaced by the regulated mirror of the note on sense mirror regulation.
