# Clock period search never ended

## Failure

The first run of the measurement tests exhausted the machine's memory in the case of the cal waveform with typed clock edges.

## Cause

The search for the next clock edge after a given time compared the time of the sample after the crossing with the start, not the time of the crossing itself. An edge lying between two samples was therefore found again after itself, and the list of edges grew without end.

## Fix

A crossing is returned only if it lies after the start. A test case with an edge between two samples covers it.
