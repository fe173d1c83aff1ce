# Sense mirror regulation and the cal_en step

## Failure

The first regulated mirror (an OTA holding rep_c at a reference near vcc - 0.35 V and driving the gates of both mirror devices, a fixed cascode gate on the output leg) was tried with the output leg switched by a PMOS below the cascode. When cal_en fell, rep_c dropped by 236 mV at slow, -40 C and 1.8 V, and by 270 to 300 mV at tt and fast, in a trial deck of the mirror alone with the replica as a 3.35 mA sink.

## Cause

Two paths carried the step. Cutting the output current let n2 rise to vcc, and the channel charge of the 2.4 mm output device moved the shared gate bus by about 15 mV, which the replica side turns into half a milliampere of error on a high-impedance node. With the switch moved to the gate, the dip was still 125 mV: the cascode gate bias shared its resistor node with the OTA's reference, and the cascode's turn-off pulled that node down by 200 mV.

## Fix

The output device has its own gate (pgo), joined to the mirror's gate bus by a small transmission gate while cal_en is high and pulled to vcc after the switch has opened, so the bus never sees the output device change state. The OTA's reference (vr) has a resistor and sink of its own, decoupled to vcc, apart from the cascode bias chain. Both resistors carry 30 units of the DAC's reference current over an rsil, so vcc - vr is 0.35 V at every corner. The dip in the same trial deck is now below 2 mV at the three corners. In the whole circuit the cal bench prints rep_c's lowest value after calib_done: 1.6487 V at tt and -40 C, which is vcc minus 0.35 V (cal bench, tt, -40 and 85 C).
