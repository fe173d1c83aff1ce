# Cascode bias sagged at the slow corner

The first divider for the cascode bases drew about 40 uA from vcc. At ss, hbt_wcs and 85 C the three cascode base currents (about 22 uA in all) pulled cascode_bias down by 170 mV to 1.29 V at a 1.9 V rail. Q1 was then left at a Vce of 0.30 V with its base-collector junction forward by 0.48 V, and the stage's NFmin rose with current instead of falling.

The divider is now 5.0 kohm over 20.0 kohm (about 90 uA at 2.0 V). cascode_bias is 1.55 V at tt, 1.40 V at slow and 85 C, and 1.47 V at slow and -40 C, and Q1's Vce stays at 0.35 V or more at every corner. The replica cascode shares this bias. Its current stays within 0.1% of its value at 1.1 V for any rep_c from 0.9 to 1.6 V at tt, slow -40 C and fast -40 C, and it falls by 0.9% at 0.7 V, so the mirror diode must hold rep_c at 0.9 V or more.

The divider has since been replaced by a Vbe-referenced stack, for the headroom reasons in the note on first-stage headroom.
