# Reference leg headroom at 1.75 V

## Failure

At slow, -40 C and vcc of 1.75 V the reference pass device ran at a Vds of 76 mV against a Vdsat of 171 mV, the OTA's output PMOS at 128 mV against 202 mV, and vres sat at 0.588 V instead of 0.600 V (operating point of bias_dac alone at code 32).

## Cause

The reference diode and every DAC unit were 3/2 um, so at 2.5 uA a unit the diode needed a Vsg of 1.09 V at that corner, which left pbias at 0.66 V, only 60 mV above vres. The OTA had to hold gref at 1.62 V to force 150 uA through the 50 um pass device.

## Fix

The DAC units are 9/1.5 um (four times the W/L, so a Vsg of 0.92 V), the pass device is 200 um wide, and the OTA's output PMOS is 16/2 um. At the same corner and 1.75 V the pass device now has 127 mV above Vdsat, the output PMOS 112 mV and vres is 0.598 V. The larger gate bus and a four-times output stage, which lets gref follow the rail ramp, raised the loop's unity-gain frequency, so the compensation capacitor went from 18 to 31 um a side (refloop bench, every corner).
