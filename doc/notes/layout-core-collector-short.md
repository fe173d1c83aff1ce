# Facing rows shorted the two collector nets

In the first drawing, LVS found q1_collector and replica_collector joined with a replica cascode's emitter. Facing rows share one channel that holds both collector lines, and the interleaving puts a Q1 unit of one row opposite a replica unit of the other. Both metal1 stubs ran at the transistor's centre, so the stub that reached across to the far line overlapped the facing unit's stub.

The stubs of the two kinds are now offset by 0.5 um to either side of the centre, within the collector bar, and LVS matches. The same check caught a TopVia1 without its 0.42 um of TopMetal1 enclosure at the decoupling bank's feed (KLayout rule TV1.d), which a wider strap fixed.
