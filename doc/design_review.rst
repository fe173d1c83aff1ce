Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below is a fault they could show with a failing case. The rows after the first fourteen are faults that the first cut found in its own design, and cases found in a second reading of the plan. Each row names the bench, row or run that covers it. Rows marked as closed with the corners are covered by runs that this first cut does not yet pass at every corner, and the signoff/pending list shows what is still open.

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
     - Q1 and the replica are 12 Nx=1 units each with 800 ohm rsil ballast (about 200 mV). Closed with the corners.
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
     - Every RF budget is to be closed at slow, 85 C and 64 GHz. The first cut reads 8.82 dB there (signoff run, bench noise), above the limit, because fT at 0.18 mA a unit is near 100 GHz. Closed with the corners.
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
   * - 15
     - The comparator's set-reset latch loaded its two outputs unequally in each state, so it kept its last decision for a 1 mV input.
     - high
     - Each StrongARM output drives its own inverter ahead of a NOR latch.
     - cal bench, the search's decisions
   * - 16
     - The adc bridge into the logic reported an unknown band between two thresholds, so each clock edge was two positive edges and the search ran at twice the clock.
     - high
     - One threshold at half of vddl.
     - row calib_time (80.4 cycles at tt)
   * - 17
     - The master's self-heating made the operating point fail at random codes at the slow and fast corners.
     - medium
     - The master units run without self-heating. Q1 and the replica keep it, so the trimmed current still sees their heating.
     - RF benches' DC search at every corner
   * - 18
     - A slow logic-rail ramp releases the reset near vddl of 1.0 V, and the 1.6 us trim then decides every bit there, below the characterised range, with the level shifters at little overdrive at slow and -40 C.
     - medium
     - The level shifters of bias_dac are sized to switch fully at vddl of 0.95 V at slow and -40 C (a DC run of the bias cells gave the same currents at 0.95 V and 1.14 V). The reset releases at 1.80 V and 1.00 V on a 1 ms ramp at slow and -40 C, and a trim with both rails held at 1.82 V and 1.02 V there leaves Q1 0.86% from its target at code 34, the code found at the nominal rails.
     - project row bias_error_low_rails
   * - 19
     - With the coupler's isolated and through ports swapped, the pad reaches match_in straight along one line, but the transfer from pad to first base still reads -22.7 dB, inside its -15 dB limit, because match_in's high-pass alone rejects the low band.
     - medium
     - The esd bench also prints the pad's voltage against the source's open-circuit voltage, which the coupler's lines hold at -13.3 dB at 5 GHz and which the swap raises to 0 dB.
     - project row pad_shunt, and the planted fault coupler_ports_swapped
