# Comparator inputs behind equal sources

## Failure

The first comparator tripped 9.4 mV above half because sense, driven by Rsense alone, took more kickback than the decoupled half. Equal capacitors alone do not cancel the kick, because half's source is 1 kohm while sense's is 136 to 273 ohm.

## Fix

Four rsil units drawn like Rsense sit in series ahead of the sense input inside the comparator cell, with a 36.5 um MIM and the same wire load as half on the comparator side. Both inputs then see about 1 kohm and 2 pF. The trip bench ramps sense behind a copy of Rsense by 0.1 mV a clock cycle, rising and then falling, and prints the trip point against half. Over the three corners at -40, 27 and 85 C the largest trip point is 0.142 mV, at fast and 85 C, and the smallest 0.059 mV, at tt and -40 C (trip bench, every corner and temperature).
