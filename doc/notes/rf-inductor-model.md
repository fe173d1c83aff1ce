# Inductor resistance fixed at its band-centre value

The first inductor model was an inductor in series with 2 pi 60.5 GHz L / 15, the same at every frequency. A 290 pH coupler line therefore had 7.35 ohm at DC instead of the metal's fraction of an ohm. That resistance held the pad near ground below the band and flattered the low-band rows and the pad voltage in an ESD event.

ind_q15 is now the DC resistance of the line in series with a skin-effect branch. The line is taken as 1 pH a micron and 6 um wide on TopMetal2 (11 mohm a square), which gives 1.8 mohm a picohenry, or 0.53 ohm for a 290 pH line. The skin-effect branch is a resistor shunted by a small inductor with its corner at 30 GHz, sized so that the total series resistance is 2 pi 60.5 GHz L / 15 at 60.5 GHz, and the main inductor is reduced by the branch's reactance so that the inductance at band centre is still L. Neither resistor has a temperature coefficient. The coupler's lines use the same expressions, and their coupling factor is raised to keep the mutual inductance at k L, because only the main inductors are coupled.

| Figure | Fixed resistance | Metal plus skin branch | Run |
|---|---|---|---|
| Coupler insertion loss at 60.5 GHz | 2.06 dB | 2.06 dB | coupler bench, slow |
| Coupler transfer, 10 MHz to 5 GHz | -14.26 dB | -12.17 dB | coupler bench, slow |
| Transfer from pad to b1, 10 MHz to 5 GHz | -28.61 dB | -27.22 dB | esd bench, slow, 85 C, first-cut core |
| Pad against the source's open-circuit voltage | -13.23 dB | -13.15 dB | esd bench, slow, 85 C, first-cut core |

The coupler's rejection now sits 0.17 dB inside its -12 dB stretch row, at -12.19 dB at tt and -12.22 dB at fast. The transfer to b1 keeps 12 dB to its limit, since match_in's high-pass supplies that rejection.

The lower DC resistance also lowers S11 at 1 GHz, where the coupler returns almost all of the input, so |S11 S22 - S12 S21| rose from 0.744 to 0.979 with the first-cut core (sparam deck at slow, 85 C, run outside the configuration with rep_c held at vcc - 0.35 V). It stays below 1 at every corner because the output is loaded by the damping resistor across the second collector load.
