# Comparator overstress and its clock after calib_done

## Failure

At fast and 85 C, with vddl at 1.26 V, the StrongARM's x1 and x2 reached 1.69 V and its outputs 1.41 V on every rising clock edge, and the comparator kept clocking after calib_done (design-review finding 31). The SG13G2 Process Specification (Rev. 1.2), sections 2.1 NMOS and 2.2 PMOS, rates the thin-oxide devices at a VGS of at most 1.65 V at 125 C. It gives no lower figure for any other pair of terminals, and its drain-source breakdown (BVDSS) is at least 2.0 V, so 1.65 V is the limit between any two terminals of an sg13_lv device here.

The trip bench now writes every net of the comparator and the clock buffer, and `tclsh scripts/post.tcl trip` prints `lv_stress_max_v`, the highest of |Vd-Vs|, |Vg-Vs|, |Vg-Vd|, |Vd-Vb|, |Vs-Vb| and |Vg-Vb| over every sg13_lv device and every time point of the transient. The devices are read from the run's own netlist under the deck's instances, so a device added to either cell is counted without a change to the post-processing, and a net that the deck does not write fails the run. The row lv_stress holds the figure to 1.65 V.

## Cause

The input devices' gate-drain overlap was not the cause, because their gates sit behind 1 kohm and 2 pF and hardly move. The kick came from the input pair's channel charge. While clk is low, the tail floats up until M2 and M3 cut off (0.62 V at fast and 85 C). On the rising edge the 4/0.13 um tail device pulled it to ground in about 30 ps, the inputs' channels formed at once, and the model draws the drain's share of that charge out of x1 and x2, which the precharge devices had just released. Runs of the comparator and clock buffer alone (the first 100 ns of the trip bench at fast and 85 C) gave these x1 peaks:

| change | x1 peak |
| --- | --- |
| none | 1.68 V |
| inputs 8 um wide instead of 4 um | 1.74 V |
| x1 and x2 precharge devices removed | 1.55 V |
| 5 fF on x1 and x2 instead of 0.5 fF | 1.55 V |
| tail 1/1 um | 1.44 V |
| tail 0.5/1 um and inputs 16/1 um | 1.32 V |

Cascodes between the inputs and x1 and x2 with their gates on vddl held x1 at 1.40 V, but their own sources reached 1.55 V. Clocked cascodes held every node below 1.40 V, but their threshold mismatch decides which side starts first, and half of 32 mismatch samples with 4 um inputs tripped outside a ramp of 12 mV either side of half.

With x1 fixed, the next highest nodes were inside the NOR set-reset latch. The middle node of each series PMOS pair was left floating at vddl under the set and clear pulses of every cycle and was kicked to 1.43 to 1.49 V while the output was low.

## Fix

The tail is now 0.5/1 um (was 4/0.13 um) and sets the evaluation current. At fast and -40 C the tail falls only to about 0.3 V, over some 150 ps, and the inputs run near threshold, so they form far less channel charge and form it while they already conduct. x1 and x2 now rise at most 62 mV above vddl (trip bench, fast and -40 C).

The inputs are 16/1 um (were 4/1 um) and the latch pairs M4 to M7 are 2/0.5 um (were 2/0.13 um), for the offset. The kit's threshold mismatch gives 1.4 mV of sigma for the new input pair against 2.8 mV for the old one. A deck of the comparator and clock buffer with the kit's mismatch models at tt and 27 C, ramping sense from 12 mV below half to 12 mV above it at 0.12 mV a cycle, gave these rising trip points against half:

| drawing | samples | sigma | mean | range |
| --- | --- | --- | --- | --- |
| before | 32 | 4.26 mV | -0.44 mV | -7.78 to 11.09 mV |
| after | 100 | 1.42 mV | 0.18 mV | -3.52 to 3.03 mV |

The same deck on this drawing at slow and -40 C read 1.37 mV (mean 0.20 mV) and at fast and 85 C 1.47 mV (mean 0.18 mV), 40 samples each. The deck is not part of the repository, and the trip bench's ramp of 6 mV either side of half is too narrow for the old drawing's offset.

The set-reset latch is now a pair of cross-coupled inverters with long PMOS (0.5/0.26 um) that set and clear override through 1/0.13 um NMOS pull-downs. It has no stacked devices, so no inner node floats, and each StrongARM output still drives only its own inverter.

The clock buffer gates the comparator's clock with a NOR of its inverted clock and calib_done, while the trim logic keeps clk_int. calib_done rises just after a rising edge, so the comparator sees one short evaluation and then rests in precharge with its tail off. The NOR is small (4 um PMOS, 1 um NMOS), because a first cut with 8 um PMOS and 2 um NMOS kicked the buffer's mid node 0.15 V below ground on the cut-short edge, against 0.06 V now (fast and 85 C).

| clock_buffer port | use |
| --- | --- |
| clk | clock input |
| calib_done | stops clk_cmp while high (calib_done_i in gurwave_analog) |
| clk_int | trim logic's clock |
| clk_cmp | comparator's clock |
| vddl, vss | logic rail and ground |

## Results

`signoff sim signoff/gurwave.toml trip` at each corner, on this drawing and on the cells of commit 20574d9 with their own instance lines and no calib_done (before):

| corner | temp | lv_stress_max_v before | after | offset_max_mv before | after |
| --- | --- | --- | --- | --- | --- |
| tt | -40 | 1.553 V | 1.330 V | 0.059 mV | 0.070 mV |
| tt | 27 | 1.579 V | 1.318 V | 0.067 mV | 0.080 mV |
| tt | 85 | 1.597 V | 1.306 V | 0.136 mV | 0.085 mV |
| slow | -40 | 1.431 V | 1.259 V | 0.129 mV | 0.141 mV |
| slow | 27 | 1.460 V | 1.251 V | 0.085 mV | 0.099 mV |
| slow | 85 | 1.488 V | 1.242 V | 0.082 mV | 0.098 mV |
| fast | -40 | 1.660 V | 1.393 V | 0.065 mV | 0.076 mV |
| fast | 27 | 1.677 V | 1.378 V | 0.110 mV | 0.121 mV |
| fast | 85 | 1.687 V | 1.367 V | 0.142 mV | 0.074 mV |

Before, the worst pair was M2's or M3's drain against its bulk at every corner. Now it is M4's drain or gate against its bulk. At the start of each precharge the output that had fallen is pulled back to vddl and kicks the other output, already high, up to 0.13 V above vddl (fast and -40 C). After calib_done the comparator's clock stays at most 28 mV above ground at every corner, against 1.29 V before, and the logic's clock still reaches 1.20 to 1.30 V.

The larger inputs kick half and sense harder when x1 and x2 return to vddl at the start of each precharge. half rises by up to 29 mV at fast against 9 mV before. The kick decays through the 1 kohm and 2 pF long before the next evaluation and both inputs see the same source, so the trip point stays within 0.15 mV.

`signoff sim signoff/gurwave.toml cal` at each corner, with its 20 mismatch samples, on the schematics:

| corner | bias_error | trim_agreement | calib_time | bias_error_low_rails | bias_error_mismatch, worst |
| --- | --- | --- | --- | --- | --- |
| tt | 0.26 to 0.46% | 0 LSB | 80.2 to 81.0 cycles | 0.26% | 3.99% (sample 10) |
| slow | 0.21 to 0.35% | 0 LSB | 80.4 to 81.0 cycles | 0.00% | 4.45% (sample 10) |
| fast | 0.16 to 0.29% | 0 LSB | 80.9 to 81.0 cycles | 0.13% | 4.99% (sample 10) |

At slow and 85 C the transient stopped once under damped trapezoidal integration and finished under gear, as the bench allows. At fast, sample 10's clocked trim now stops at the DC search's code, 35. The cal bench run by hand for that sample at fast on the old comparator and clock buffer took the trim one code higher, to 4.10%, so the 4.99% is the replica's mismatch and the quantisation at the DC search's own code.
