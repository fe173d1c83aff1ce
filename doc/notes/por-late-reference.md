# Reset released before the reference

## Failure

A reference that arrived 3 us after both rails let the reset release at once. The rail thresholds were divided from vref, so with vref absent both rail comparators read good. The trim then railed at code 63 and Q1 ran 29% above its target once vref arrived. A first repair that sensed vref's presence against a Vbe would not have served either, because a Vbe spreads from 0.58 to 0.77 V between 85 and -40 C.

## Fix

The por cell has a reference of its own: a delta-Vbe core (one npn13G2 against eight, 50 kohm of rppd, a PMOS mirror at 1.1 uA a branch) whose PTAT current flows into 645 um of rppd in series with a diode-connected unit, loaded by 4750 um of rppd to scale it to 0.90 V. A DC run of the reference alone gave 0.899 to 0.907 V over tt, ss and ff from -40 to 85 C at 1.9 V. The three comparators (vcc, vddl and vref divided to 0.90 V at 1.80 V, 1.00 V and 1.08 V) compare against it, and the reset needs all three. The por bench adds vref ramping with the rails and vref arriving after both rails, and prints the lowest vref at release (project row startup_vref). `signoff sim signoff/gurwave.toml por` at tt, slow and fast, each at -40, 27 and 85 C, gave vref of 1.083 to 1.092 V, vcc of 1.801 to 1.816 V and vddl of 1.005 to 1.010 V at release on the 1 ms ramp.

## Two faults met on the way

With vref absent and the rails ramping together over 1 ms, the reset pulsed high for 0.5 us at vcc of 0.72 V (tt, 27 C). Below about 0.75 V the hv inverters on vcc have no defined level, their outputs follow vcc, and the follower that charges the release delay took the hold node to 0.25 V, over the threshold of the output inverter on a 0.45 V vddl. An inverter on vddl now holds the delay node low until the vcc divider turns on an hv NMOS, near 1.3 V of vcc. The detectors' AND became a NAND then an inverter, so ok also stays low at that level.

The 1 ms ramps stopped with 'timestep too small' in the reference's diode-connected units at ff, 85 C and tt, 85 C, in the thermal node of the npn13G2 model at about 1 uA. Every HBT of the reference carries selft=0. Each dissipates about 2 uW, which the model's 11 K/mW would turn into 0.02 K.
