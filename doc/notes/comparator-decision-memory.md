# Comparator kept its previous decision

## Failure

The first comparator resolved a 20 mV input in either direction but kept its previous decision for a 1 mV input at ss, 1.14 V and -40 C.

## Cause

The NAND set-reset latch hung directly on the StrongARM outputs. The input capacitance of a NAND gate depends on the state of its stacked transistors, so the two latch outputs were loaded unequally, and the difference followed the stored result. That acted as an offset of several millivolts in favour of the last decision.

## Fix

Each StrongARM output now drives one small inverter of its own, and a NOR set-reset latch sits behind the inverters. Both outputs see the same load in every state, and a 1 mV input resolves correctly within 1 ns at ss and -40 C and at tt.
