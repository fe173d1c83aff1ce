Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below is a fault they could show with a failing case. The first circuit that ran was then read as netlists and waveforms (findings 15 to 23), the revised plan was read once more (findings 24 to 28), and the drawn core with its closed corners and the third revision of the plan were read last (findings 29 to 41). The last table holds faults that the project's own runs found. Each row names the bench, row or run that covers it, and signoff/pending lists what is still open.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A follower from the DAC into the master's collector put the DAC node at vb plus one Vbe, up to 1.94 V at slow and -40 C on a 1.9 V rail, so the search railed at code 63 with Q1 near 1.8 mA.
     - high
     - The master is diode-connected by a short, so the DAC node sits at about vb (1.09 V at slow and -40 C), and vb is fed through an RC far below 40 ns.
     - cal bench, rows bias_error at slow and -40 C; the RF benches print the DAC node as dac_node_v
   * - 2
     - The AC benches have no clock edge in their operating point, so the code is unknown or the reset value, and every RF row would describe a bias the chip never has.
     - high
     - gurwave_analog holds the analog blocks and brings the logic's nets out. The sparam, noise and esd benches search the code at DC with the same six decisions, set cal_en low and print the code.
     - sparam, noise and esd benches print code, compared with the cal bench's code at the same corner
   * - 3
     - A fixed half-LSB offset does not centre the result of a SAR that keeps the largest code below target, so the error lies in (-1 LSB, 0].
     - high
     - The half-LSB cell is off during the search and on after it, switched by cal_en. LSB 0.99% of the target and DNL 0.04 LSB at tt.
     - rows bias_error and bias_error_mismatch; a DAC sweep outside CI gave the DNL
   * - 4
     - The replica error was budgeted at 27 C and 2.2 sigma, while 60 samples at 85 C with the kit's area-scaled emitter resistance need 3.1 sigma.
     - high
     - Q1 and the replica are 12 Nx=1 units each with 800 ohm rsil ballast (about 200 mV)..
     - row bias_error_mismatch, 20 samples at each corner, in the whole signoff run
   * - 5
     - Q1's emitters return through the degeneration inductor, whose DC resistance the replica did not see, so Q1 sat 1 to 1.7% low.
     - medium
     - The replica's emitters return through another instance of the same inductor model in e_return.
     - rows bias_error
   * - 6
     - A DAC reference of vref over rppd against an rsil target spans 1.58:1 over corners, which codes 8 to 55 cannot hold.
     - medium
     - The reference is vref/2 over 20 rsil units drawn like Rsense, forced by an OTA and an hv NMOS. The code at tt is 32 at 27 C and 35 at 85 C.
     - refloop bench, row reference_loop; the cal bench prints the code
   * - 7
     - Cutting the replica's mirror left its collector floating, so it saturated and its base current loaded vb just before ic_error_pct was read.
     - medium
     - cal_en switches only the mirror's output leg, so the replica stays forward-active and the load on vb does not change.
     - cal bench, which reads Ic1 200 ns after calib_done
   * - 8
     - A 1 ms ramp on the whole top with the clock running is about 47,000 cycles, far beyond the run limit.
     - high
     - The por bench runs the por cell alone with its loads and no clock. The cal and chain benches ramp the whole chain in 100 ns and 1 us.
     - rows startup_fast_vcc, startup_fast_vddl, startup_slow_vcc, startup_slow_vddl
   * - 9
     - A global 0.5 ps step over the chain transient is about 6 million steps.
     - medium
     - The chain deck's step is coarse outside the tone window, and a pulse source forces points every 0.25 ps inside it only.
     - chain bench, about 3 minutes a run
   * - 10
     - The coupler's odd mode sees a Q of only 15 (1 - k), so the double pass loses about 1.8 to 2.0 dB whatever the section count.
     - medium
     - Budget of 2.0 dB at typical, three sections. The coupler alone reads 1.93 dB at 60.5 GHz and -14.3 dB at 5 GHz at tt.
     - project rows coupler_loss and coupler_rejection
   * - 11
     - At slow and 85 C the trimmed current is 2.2 mA and the noise figure estimate 7.0 to 7.5 dB, so the 6.8 dB target was unsupported.
     - medium
     - Every RF budget is to be closed at slow, 85 C and 64 GHz. The first cut reads 8.82 dB there (signoff run, bench noise), above the limit, because fT at 0.18 mA a unit is near 100 GHz..
     - row nf at slow and 85 C, in the whole signoff run
   * - 12
     - The mixer's input (100 ohm in parallel with 25 fF) against a 50 ohm output costs about 0.9 dB, so the chain gain reads below S21.
     - medium
     - match_out is tuned for the mixer's network while S21 holds in 50 ohm.
     - rows main_tt and main against row s21
   * - 13
     - A logic-rail threshold of 0.95 V plus or minus 50 mV put its low edge on the 0.9 V row limit.
     - medium
     - The logic-rail threshold is 1.00 V rising and 0.95 V falling, from vref.
     - rows startup_fast_vddl and startup_slow_vddl
   * - 14
     - On a 1 ms ramp the reset releases at vcc of about 1.75 to 1.85 V, so the trim runs below the 1.9 V minimum, and the rails may rise in either order.
     - medium
     - The por bench runs the three orders. The threshold on vcc is 1.80 V rising, from vref.
     - por bench; the supply-crossing run outside CI, not yet made

First circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - NF at slow and 85 C read 8.82 dB against 7.5 dB. Q1 sat at a Vce of 0.39 V with its base-collector junction forward-biased by 0.40 V under a 1.40 V cascode base, and the Nx = 4 QC1 gave 52% of the excess noise factor.
     - high
     - The cascode base comes from a stack of two diode-connected Nx = 8 units over a divider, so it falls with temperature like Q1's Vbe (a base fixed at vcc minus 0.15 V failed the headroom floors at 1.8 V). QC1 and the replica's cascode are Nx = 8, Q2 has three units, the match is centred on 64 GHz, and Rsense is 150 ohm for 3.0 mA at slow and 85 C. The schematic reads 7.20 dB there. The first drawing's extraction read 8.91 dB, because its array put 50 fF on b1 and 38 fF on q1_collector. Redrawn compactly (22 and 15 fF) with match_in's shunt at 110 pH, the extracted core reads 7.63 dB and still misses the limit.
     - row nf (pending); the RF benches print the headroom; the note on the slow noise figure holds the breakdown and the attempts
   * - 16
     - The comparator tripped 9.4 mV above half, because sense took -43 mV of kickback and the decoupled half -6 mV, so the clocked trim settled two codes above the RF benches' DC search.
     - high
     - Four rsil units drawn like Rsense sit ahead of the sense input with a MIM equal to half's, so both inputs see about 1 kohm and 2 pF. The trip bench reads at most 0.14 mV at every corner and temperature.
     - project rows comparator_trip and trim_agreement (the cal bench prints both codes and their distance)
   * - 17
     - A reference arriving 3 us after the rails released the reset at once, the trim railed at code 63 and Q1 ran 29% above target.
     - high
     - The reset waits for vref as well, judged against the por cell's own delta-Vbe reference. Across the three corners and temperatures vref reads 1.083 to 1.092 V at release when it arrives after both rails.
     - project row startup_vref; the note on the late reference
   * - 18
     - When cal_en fell, the mirror's cascode gate was kicked, rep_c fell to 0.41 V and the replica's cascode saturated for 191 ns at slow and -40 C, while Ic1 was read 200 ns after calib_done.
     - medium
     - A regulated mirror holds rep_c near vcc minus 0.35 V, and cal_en turns the output leg off at its cascode's gate, which a long pull-up ramps to vcc over a few hundred nanoseconds, so rep_c dips about 40 to 55 mV. The cal bench reads Ic1 once rep_c and Ic1 have settled and prints rep_c's lowest value after calib_done.
     - project rows rep_c_floor and mirror_loop
   * - 19
     - The reference leg's pass device had 59 mV above Vdsat at slow, -40 C and 1.9 V, and a trim at 1.77 V moved Q1 by 1.1 to 1.6% at 2.1 V.
     - medium
     - A 200 um pass device and a stronger OTA output keep 127 mV and 112 mV above Vdsat at 1.75 V, slow and -40 C, in a run of bias_dac alone.
     - row bias_error_low_rails; the supply-crossing run, not yet made
   * - 20
     - The inductor model held its band-centre resistance at DC, 7.35 ohm for a coupler line, which flattered the low-band rows and the pad voltage in an ESD event.
     - medium
     - Every inductor and the coupler's lines are the metal's DC resistance in series with a skin-effect branch, Q 15 at 60.5 GHz. The coupler's rejection went from -14.3 to -12.2 dB and the transfer to b1 from -28.6 to -27.2 dB at slow.
     - rows esd_transfer and pad_shunt, stretch row coupler_rejection
   * - 21
     - Emitter wiring of a drawn array of twelve units: 60 pH of return took S11 to -9.8 dB and 100 pH took S21 to 9.2 dB, and Magic extracts no inductance.
     - high
     - The array is folded with each bypass capacitor over its units' ballasts and a Metal5 emitter plane, so the farthest unit's return is 27.3 pH in the compact drawing. The estimated wiring inductance (2.5 pH on e1, 4.4 pH on e2, 7.2 pH on b1, 14.3 pH on b2) is added to e_return, match_in and match_mid.
     - rows s21, s11 and core_s21 on the extracted core; the note on the wiring inductance
   * - 22
     - One mismatch sample (slow, sample 10) stopped with 'timestep too small' during the ramp at -40 C, so bias_error_mismatch had no figure.
     - medium
     - A start-up device brings vb up with the rails instead of after the reference OTA has slewed, and the DC search's decks carry a 10 Gohm shunt at every node. Sample 10 gives 2.54%. The device model is unchanged.
     - row bias_error_mismatch, 60 samples
   * - 23
     - The search drew up to 28.6 mW for a few hundred nanoseconds, the chip draws 0.34 mA from vref, and the README gave a code that the benches did not print.
     - low
     - The power row is stated after calibration. The README's figures are taken from the run that it names. The search's peak and the load on vref go into the datasheet, which is not written yet.
     - README; datasheet (pending)

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - A replica cascode at QC1's level under a diode-connected mirror leaves the replica's cascode at a Vce of about 0.15 V.
     - high
     - The regulated mirror holds rep_c near vcc minus 0.35 V. The replica cascode's Vce reads 0.65 to 0.72 V in the cal runs at tt.
     - project row replica_cascode_headroom
   * - 25
     - With the kit's emitter resistance the replica's error divides by about 6.2, so 8 + 8 units total 5.1% and only 12 + 12 fit the 5% budget.
     - high
     - 12 + 12 units with about 200 mV of ballast.
     - row bias_error_mismatch, 60 samples
   * - 26
     - NF at slow and 85 C reached only 7.26 dB in a trial with six units, and the drawn core would lose about 0.5 dB more.
     - high
     - Not met. The schematic reaches 7.20 dB with 12 units and Rsense of 150 ohm, not the 6.5 dB target, and the extracted core reads 8.91 dB.
     - row nf (pending)
   * - 27
     - A vref-presence threshold from a Vbe spreads 1.32:1 from -40 to 85 C, and with vref ramping with the rails the rail thresholds taken from vref read good throughout.
     - high
     - The rail thresholds and vref's presence are all judged against the por cell's own reference, 0.899 to 0.907 V over the corners from -40 to 85 C. The por bench runs vref steady, ramped with the rails and arriving after them, at three temperatures.
     - rows startup_fast_vcc, startup_fast_vddl, startup_slow_vcc, startup_slow_vddl and startup_vref
   * - 28
     - Equal MIMs do not cancel the kick when half's source is 1 kohm and sense's 136 to 273 ohm.
     - medium
     - As finding 16, the series rsil units give sense the same 1 kohm source as half.
     - project rows comparator_trip and trim_agreement

Drawn core and third revision of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - QC1's and QC2's bases were decoupled only at one bank, some 290 and 357 um away (about 340 and 440 pH), and none of that wiring was simulated. With 25 and 33 pH added to the extracted core at fast and -40 C, K fell to -0.37 at 61 GHz and S11 rose to -6.4 dB.
     - high
     - Each cascode base has four 10 um cap_rfcmim units beside the device on a 3 um strap, its own return pin and 100 ohm from the shared bias line. QC2 also takes 30 ohm in series with its base and 30 ohm in its decoupling's return, without which K fell below 1 near 116 GHz with the estimates doubled. Every wiring estimate of an RF node stands in the netlist, including the collector lines (13.1 and 15.9 pH), which are now pins of the core.
     - rows stability_k and s11; rows doubled_wiring_k and doubled_wiring_s11 of the crossing configuration (make crossings)
   * - 30
     - Rsense's ground ran 66.6 um on 0.5 um Metal1 (about 15 ohm) and the replica's emitters returned on narrow Metal2 and Metal4 (about 5 ohm), while Q1 returned on a Metal5 plane. At slow and -40 C these moved Ic1 by -9.9% and +9.5%.
     - high
     - Rsense's foot is a pin of the core on about one square of Metal1, where the divider's foot also lands. The replica returns on Metal2 lines backed by 3 um Metal3 strips and a Metal4 and Metal5 spine, and every via of both ballast paths is an array of four cuts. The replica's residual of 0.32 ohm and a 0.4 ohm return from Rsense's foot to the reference's ground stand in the netlist.
     - rows bias_error and bias_error_mismatch; the note on the sense and replica returns
   * - 31
     - The comparator's x1 reached 1.69 V and its outputs 1.41 V at fast and 85 C with vddl at 1.26 V on every clock edge, and its clock ran on after calib_done.
     - medium
     - The StrongARM was resized (long tail, larger inputs and latch, ratioed set-reset latch) so that no sg13_lv terminal pair exceeds the kit's 1.65 V, and the clock buffer stops the comparator's clock once calib_done is asserted.
     - row lv_stress (trip bench), row comparator_trip
   * - 32
     - The coupler's loss was taken as fixed by Q 15. A two-section ladder with capacitive coupling lost 0.55 dB against 1.93 dB and would take NF at slow and 85 C from 7.63 to 5.95 dB.
     - high
     - Not built yet. The coupler is re-sized on that principle with match_in re-centred, after the drawn core.
     - row nf, which stands in signoff/pending
   * - 33
     - benches/rf.tcl voided a run on a pattern ending in \b, a backspace in Tcl's regular expressions, so an ngspice error line never voided an RF bench run.
     - medium
     - The pattern uses \y, and the check is a procedure of its own.
     - tcltest cases: an error line and a fatal line void a run, a clean log does not
   * - 34
     - The model is linear, so no record gives the amplifier's compression, and the chain bench's -40 dBm tone is already 0.2 dB into compression at tt.
     - medium
     - Not built yet.
     - signoff/pending, key linearity_record
   * - 35
     - The slow-wave coupler and the linearity record stood nowhere in signoff/pending.
     - low
     - A pending key for each.
     - signoff/pending, keys slow_wave_coupler and linearity_record
   * - 36
     - Every RF capacitor was cap_cmim, with no plate or feed inductance. A 1 pF plate self-resonates at 33 to 51 GHz with the kit's cap_rfcmim model.
     - high
     - Every capacitor of the core on an RF path or return is drawn in a pwell block, so that Magic extracts it as cap_rfcmim: the bypass of each Q1 ballast (20 by 7.5 um, resonant near 85 GHz), each Q2 ballast and each cascode base. The bias stack's filter behind the 100 ohm resistors stays cap_cmim. The passive networks outside the core are left to the coupler's redesign.
     - every RF row on the extracted core; the note on the core's RF capacitors
   * - 37
     - Rsense dissipates 2.4 to 3.5 mW during the trim and runs 3.5 to 5 K hot, which left Ic1 up to 2.0% low, and the kit's rsil thermal network was off in every bench.
     - high
     - Rsense and the DAC's reference units are 6 by 128.2 um. Every bench turns the network on for Rsense, found by its nets, and the cal bench's target copy is driven at a hundredth of half. The residual heating, 0.09 to 0.26%, is a line of the error budget.
     - rows bias_error and bias_error_mismatch; rsense_rise_k printed by the RF and cal benches; the note on Rsense's self-heating
   * - 38
     - A Kelvin connection alone leaves the comparator comparing sense with half against different grounds, since it has none of its own, so a 15 ohm return still gave -5%.
     - medium
     - The divider's foot is tied to Rsense's foot, so a return R_w costs R_w / (2 Rsense), and the return to the reference's ground is held at 0.4 ohm, which stands in the netlist.
     - rows bias_error and bias_error_mismatch
   * - 39
     - The linearity records reach beyond their fits: no temperature input, IIP3 fixed at IP1dB plus 9.6 dB by two levels, and the bias network at the tone spacing left out.
     - medium
     - Not built yet.
     - signoff/pending, key linearity_record
   * - 40
     - The slow-wave coupler's figures would be wrong with wide shield strips, a lossless substrate or a ladder that keeps its band-centre resistance down to DC.
     - medium
     - Not built yet.
     - signoff/pending, key slow_wave_coupler
   * - 41
     - A 5 A edge of 100 ps drives Q1's base-emitter junction to -5.9 V with the landed coupler and -8.2 V with the low-loss ladder.
     - medium
     - Not built yet. The HBM and CDM records come with the coupler's redesign.
     - none yet

The project's own runs
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A
     - The comparator's set-reset latch loaded its two outputs unequally in each state, so it kept its last decision for a 1 mV input.
     - high
     - Each StrongARM output drives its own inverter ahead of a NOR latch.
     - cal bench, the search's decisions
   * - B
     - The adc bridge into the logic reported an unknown band between two thresholds, so each clock edge was two positive edges and the search ran at twice the clock.
     - high
     - One threshold at half of vddl.
     - row calib_time (80.4 cycles at tt)
   * - C
     - The master's self-heating made the operating point fail at random codes at the slow and fast corners.
     - medium
     - The master units run without self-heating. Q1 and the replica keep it, so the trimmed current still sees their heating.
     - RF benches' DC search at every corner
   * - D
     - A slow logic-rail ramp releases the reset near vddl of 1.0 V, and the 1.6 us trim then decides every bit there, below the characterised range, with the level shifters at little overdrive at slow and -40 C.
     - medium
     - The level shifters of bias_dac are sized to switch fully at vddl of 0.95 V at slow and -40 C (a DC run of the bias cells gave the same currents at 0.95 V and 1.14 V). The reset releases at 1.80 V and 1.00 V on a 1 ms ramp at slow and -40 C, and a trim with both rails held at 1.82 V and 1.02 V there leaves Q1 0.86% from its target at code 34, the code found at the nominal rails.
     - project row bias_error_low_rails
   * - E
     - With the coupler's isolated and through ports swapped, the pad reaches match_in straight along one line, but the transfer from pad to first base still reads -22.7 dB, inside its -15 dB limit, because match_in's high-pass alone rejects the low band.
     - medium
     - The esd bench also prints the pad's voltage against the source's open-circuit voltage, which the coupler's lines hold at -13.3 dB at 5 GHz and which the swap raises to 0 dB.
     - project row pad_shunt, and the planted fault coupler_ports_swapped
   * - F
     - With vref absent and the rails ramping together over 1 ms, the reset pulsed high for 0.5 us at vcc of 0.72 V, where the hv logic on vcc has no defined level.
     - high
     - An inverter on vddl holds the release delay low until the vcc divider turns on an hv NMOS near 1.3 V, and the detectors' AND is a NAND then an inverter.
     - por bench, rows startup_slow_vcc and startup_slow_vddl
   * - G
     - The extracted core lost its device names, so the cal bench's probes of the Q1 units would have failed.
     - medium
     - Each unit's emitter is labelled with its schematic net in the drawing.
     - cal bench on the extracted core
   * - H
     - The last operating point of the DC search, with cal_en low and the mirror's output leg off, failed below 85 C at slow and fast.
     - medium
     - A 10 Gohm shunt at every node of the search decks (at most 0.2 nA a node), which left NF unchanged within 0.01 dB.
     - sparam, noise, esd and cal benches at every corner
   * - I
     - On the extracted core the refloop deck found no operating point at slow and 27 C (singular matrix at a ballast's inner node, then gmin and source stepping failed), and its transient operating point had not finished after 30 minutes. One mismatch sample's DC search (tt, sample 4) had no operating point at code 36.
     - high
     - Every deck of gurwave runs with a 10 Gohm shunt at every node and the operating point by gmin stepping from the start (signoff/gurwave.toml, [spice]). The refloop deck then runs in 7 s at that corner and the failing search point converges in 1 s with sense within 1 uV of the shunt-free figure.
     - rows reference_loop and mirror_loop at every corner; row bias_error_mismatch, 60 samples
   * - J
     - The whole CI run took 85 minutes on 8 cores, mostly in the 69 cal transients and 7 chain transients, against an aim of 30.
     - medium
     - With the shunt of finding I the chain's operating point at zero rails no longer stalls, which took a chain run at tt from about 500 s to about 300 s, and the cal runs' searches no longer fail. A looser truncation-error factor beside the logic's cosimulation device was tried and dropped, because it lost a bit of the trim at tt and 85 C and stopped two mismatch samples.
     - the CI run's time, reported in the README
   * - K
     - On the compact drawing the cal transient stopped on a too small time step in a Q1 unit's self-heating under gear (tt, sample 10, at 2.09 us) and under trapezoidal integration (fast at 85 C and three fast samples, near 160 ns), so bias_error and bias_error_mismatch had no figure there.
     - high
     - The cal transient runs damped trapezoidal integration (xmu of 0.4), and only a run that stops on a too small time step is run again under gear, which the bench prints as transient_retries. Both stopping fails the bench. The chain deck, which gear stopped at slow and -40 C, runs undamped trapezoidal integration, because the damped method read its 60.5 GHz tone up to 0.6 dB low.
     - rows bias_error, bias_error_mismatch (60 samples), main and main_tt
   * - L
     - rst_n comes from the analog reset and is released with no synchroniser, so its release can fall close to a clock edge.
     - low
     - None needed. In the first cycle after release every register's next value equals its reset value except the wait counter's lowest bit, so a late release in some registers only shortens the 8-cycle wait by one cycle. The flow times rst_n against a half-period bound, without a removal check.
     - logic bench (resets at 13 points of the search), flow bench
   * - M
     - Slow, 27 C: the output gate lagged the gate bus through the cal switch; code 48 against 40, Ic1 7.61% high.
     - high
     - Output gate on the gate bus; the leg switches at its cascode's gate.
     - rows bias_error_room and bias_error_held_rails
   * - N
     - Slow, 1 ms ramp, mismatch: one sample in 30 never released the reset at 27 and 85 C.
     - high
     - 8 against 32 HBT units, degenerated mirror, larger comparator pair; release waits for vbg.
     - rows startup_mismatch_edges, startup_mismatch_vcc, startup_mismatch_spread
