# Master HBT self-heating and the operating point

## Failure

With the kit's default `selft=1` on the two master units (Qm0, Qm1 in bias_dac), the operating point failed at about one code in 64 at the slow and fast corners, and at up to 8 codes in 64 with other level-shifter variants. The failing codes moved with unrelated changes, such as the start-up resistor's value. The log shows "The temperature limiting function received NaN" from the npn13G2 model, then dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail, the last with "trouble with x1.xqm0".

## Cause

The npn13G2 thermal resistance of an Nx=1 unit is about 11 K/mW. Newton starts the junctions at their critical voltage, where a unit carries tens of milliamperes, so the first estimate of the thermal node is hundreds of kelvin and the model returns NaN. A diode-connected unit fed by a current source is the worst case, because nothing holds its collector. Replacing the level shifters by ideal sources, or setting `selft=0` on the master alone, removed every failure. Solver options (noopiter, rshunt, gear, more gmin steps) did not help.

## Fix

The master units carry `selft=0`. They still carry the same rsil ballast as Q1's units. Their self-heating only shifts the code that the search finds. At code 32 and tt the DAC node moves by 2 mV between the two settings, while the master current is unchanged (it is forced by the DAC). Q1 and the replica keep `selft=1`, so the trimmed current still sees their heating.

Note that the same NaN appears with every diode-connected npn13G2 under current drive at 85 C, so any cell with such a device can fail its operating point at random.
