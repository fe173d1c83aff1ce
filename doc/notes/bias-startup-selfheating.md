# HBT start-up at zero current

## Failure

The cal transient at tt and 85 C stopped with 'timestep too small' at 216 ns in Q1's first unit (cal bench, tt, 85 C). After the changes to the reference, the DC search's final operating point failed the same way at slow and fast at -40 C.

## Cause

The start-up resistor fed only about 4 uA into the DAC node while vb carries about 9 pF of decoupling, so vb stayed near 0.2 V until the reference OTA had slewed up, about 80 ns after the rails. vb then rose by 0.5 V in 15 ns and every HBT started from zero current at once, which the self-heating node of the npn13G2 model does not survive. A strong start-up device in its place fixed the transient but drove the master units hard during Newton iterations at -40 C.

## Fix

The start-up resistor is replaced by a long PMOS (1/4 um) from vcc to the DAC node, switched by four DAC units that sense pbias against a 1 Mohm rhigh, so it supplies a few tens of microamperes until the reference runs and nothing after, which also removes the resistor's supply-dependent leak from the trimmed current. The reference OTA's output stage is four times its mirror. Every HBT keeps selft on.
