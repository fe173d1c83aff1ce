# Q1 units lost their names in the extraction

The cal bench sums the collector currents of the Q1 units through probes such as @q.xdut.xanalog.xcore.xq1_1.qnpn13g2[ic]. In the first extraction of the drawn lna_core every Q1 and replica unit came out under a number (X140 and so on), although LVS matched, so those probes would have failed on the drawn core.

The comparison names an extracted net after the schematic only where the net is unique in the circuit. The twelve Q1 units are interchangeable, so their emitter nets are not, and a transistor keeps its schematic name only when its collector, base and emitter nets all carry schematic names.

Each unit's emitter is now labelled in the top cell with the schematic's net name (q1_emitter_1 to q1_emitter_12, replica_emitter_1 to replica_emitter_12 and q2_emitter_1 to q2_emitter_3). The extraction then names every unit as in the schematic (XQ1_1 and so on, checked with `signoff extract` of configuration lna_core), and the core bench's search, which sums the same probes, converges on the extracted netlist at every corner. Which drawn unit carries which number is arbitrary, because the benches only sum them. The collector nets and cascode_bias carry labels as well, so they can still be probed under a layout fault.
