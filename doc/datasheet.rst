gurwave datasheet
=================

gurwave is a 57 to 64 GHz low-noise receive input on IHP SG13G2 for the millimetre-wave ports of a line card. The RF pad is protected by a 3-dB quadrature coupler whose through and coupled ports are shorted to ground. Energy below the band is returned to ground through the coupler's lines, while the band is reflected from both shorts and leaves at the isolated port. Two npn13G2 cascode stages with emitter degeneration follow, and drive the mixer's input. The first-stage collector current is trimmed once at power-up by a 6-bit successive-approximation loop. The loop compares the current of a replica of the first stage, mirrored into an rsil sense resistor, with half of the 1.2 V reference, so the target current is half the reference over the sense resistor's value at the same corner and temperature.

.. code-block:: text

   rf_in -[coupler]- iso -[match_in]- b1 -[Q1, QC1]- c1 -[match_mid]- b2 -[Q2, QC2]- c2 -[match_out]- rf_out
                                      |
                                      vb -[bias_dac]- code[5:0], cal_en
                 replica - rep_c -[sense_mirror]- sense -+
   vref -[vref_divider]- half ---------------------------+-[comparator]- cmp -+
   clk -[clock_buffer]- clk_int ----------------------------------------------+- sar_trim - calib_done, code -[out_buffer]- pins
   vcc, vddl, vref -[por]- rst_n ---------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - RF pad, driven from 50 ohm; the pad's own load is taken as 15 fF
   * - rf_out
     - output
     - to the mixer, AC coupled; S-parameters are given in 50 ohm, and the transient load is 100 ohm in parallel with 25 fF
   * - vcc
     - supply
     - analog rail, 2.0 V
   * - vddl
     - supply
     - logic rail, 1.2 V
   * - vss
     - ground
     - one ground for both rails
   * - vref
     - input
     - 1.2 V reference; it may arrive before, with or after the rails
   * - clk
     - input
     - 50 MHz clock at vddl swing
   * - calib_done
     - output
     - asserted once the trim has finished, and held until the next power-up
   * - code[5:0]
     - output
     - the trimmed bias code, binary, held after calib_done

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - vcc
     - 1.9 V
     - 2.0 V
     - 2.1 V
   * - vddl
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - vref, from a 10 ohm source
     -
     - 1.2 V
     -
   * - clk frequency
     -
     - 50 MHz
     -
   * - Junction temperature
     - -40 C
     -
     - 85 C

Every figure below holds at three corners: tt at 27 C and nominal rails, slow (ss MOS, worst-case HBT, resistors and capacitors, 1.9 V and 1.14 V) and fast (ff MOS, best-case HBT, resistors and capacitors, 2.1 V and 1.26 V). The RF, stability and start-up figures are also run at -40, 27 and 85 C at each corner, and the trim figures at -40 and 85 C at each corner and at 27 C at the slow corner. The supplies ramp with no external reset.

Operation
---------

On a ramp that reaches the operating range, the power-on reset holds the trim logic until vcc and vddl are above their rising points, vref is present and the reset's own reference is up, then releases it after a delay of a few hundred nanoseconds. In the CI run of commit f481a3d, without mismatch, the rising points were 1.78 to 1.80 V on vcc and 1.00 to 1.01 V on vddl on a 1 ms ramp over every corner and temperature (bench por). In the same run's fixed-seed mismatch run at the slow corner, 30 samples at each of -40, 27 and 85 C (bench por_mismatch), the reset released once in every sample; vcc at release on the 1 ms ramp to 1.9 V and 1.14 V lay between 1.761 and 1.825 V, with a mean of 1.798 to 1.801 V and a standard deviation of 10.9 to 16.1 mV at each temperature, and vddl was then 1.057 to 1.095 V, so vcc decided every release there and the vddl detector's own spread was not measured. With vcc ramped on to 2.1 V and vddl at 1.26 V, the highest release was 1.838 V, and the mean plus three standard deviations 1.859 V (slow and 85 C). A fast ramp that stops just below vcc's rising point can release the reset briefly before it reasserts, and the search starts again at the next release. The search waits 8 clock cycles, then decides one bit every 12 cycles from the MSB, keeping a bit only while the sensed replica current stays below the target. It then lowers cal_en, which turns on the DAC's half-LSB cell and turns off the sense mirror's output leg, and asserts calib_done about 81 cycles after the reset's release, which also stops the comparator's clock. The code is held until the next power-up. A search that ends at code 0 or 63 still asserts calib_done, with the railed code on the pins.

The RF figures are taken at the code that a DC search of the same six decisions reaches. The clocked trim ends within one code of that search at -40 and 85 C at every corner (row trim_agreement), at 27 C at the slow corner (row trim_agreement_room), and at slow and 85 C when the trim is made with the rails held at 1.82 V and 1.10 V (row trim_agreement_held_rails).

.. image:: plots/trim.png
   :alt: trim code, calib_done and the first-stage current against time at tt and 85 C

Electrical characteristics
--------------------------

The table gives every row of the specification and of the project, its limit, its value at tt and 27 C (or at the row's own typical point), its worst value over corners, temperatures and mismatch samples, and where the worst fell. Source says whether a figure comes from the extracted layout of lna_core with every other block from its schematic, from the schematics alone, or from the Verilog-A model. Each row names the configuration and bench that made it.

.. include:: datasheet_figures.rst

A row listed as open is not met and stands in the project's pending list with its reason.

.. image:: plots/s21.png
   :alt: S21 against frequency at three corners

.. image:: plots/s11.png
   :alt: S11 against frequency at three corners

.. image:: plots/nf.png
   :alt: noise figure against frequency at three corners

Noise
-----

The noise figure comes from ngspice's .noise analysis at the trimmed code, with the trim logic's outputs held static. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of the clocked part of the circuit is not in these figures. It is an estimate from .noise with the clock stopped. After calib_done the clock buffer stops the comparator's clock, and only the trim logic's own clock keeps running.

Supply and reference
--------------------

.. include:: datasheet_supply.rst

The power row of the table holds both rails after calibration. During the search, trial codes above the target draw more current from vcc for a few hundred nanoseconds, which the power row does not judge. The load on vref is the resistive dividers that take from it: the comparator's half in vref_divider, a second half in bias_dac for the reference loop, and the reset's check of vref. The trim logic's power is not in any ngspice run, because d_cosim draws no supply current, so it is taken from the routed flow and adds to the power row.

Passive models
--------------

The coupler's lines and every matching and degeneration inductor are one lumped inductor model: the metal's DC resistance (thick top metal, 1.8 mohm a picohenry) in series with a skin-effect branch, a resistor shunted by a small inductor, sized so that Q is 15 at 60.5 GHz. The model has no temperature coefficient, so the passives' loss does not follow temperature in any figure. The inductors, the coupler and their capacitors are kept outside the drawn core. The wiring inductance of the drawn core, which extraction does not give, is estimated from the drawn lengths and widths and stands in the netlist as a separate wire model at each RF node and return, with the metal's resistance (doc/notes, the note on the core's wiring inductance). The collector lines into both cascodes and the returns of the cascode bases' decoupling are pins of the core for that reason, and the level above joins them.

Layout
------

lna_core (both cascode stages, the replica on a common centroid with the first stage, the emitter ballasts with their bypass capacitors, each cascode base's own decoupling and the sense resistor) is drawn and extracted, and every bench of gurwave runs on its extraction. Every capacitor of the core on an RF path or return is drawn in a pwell block, so that it is extracted as the kit's cap_rfcmim with its plate, feed and substrate model. The sense resistor's foot is a pin of its own, to which the divider's foot is tied, and the kit's rsil thermal network is on for the sense resistor in every bench. The DAC, the sense mirror, the comparator, the divider, the reset and the buffers are simulated from their schematics with estimated wire loads.

.. image:: lna_core_layout.png
   :alt: layout of lna_core

Behavioural model
-----------------

The Verilog-A model (model/gurwave_amp.va, compiled with OpenVAF) stands for the whole amplifier from pad to output over 57 to 64 GHz. It is unilateral. A series resistance, inductance and capacitance into a parallel tank form its input, the input current drives a resonator that gives the gain's band shape, and a parallel tank behind a series capacitance forms its output. Its noise is a series source at the pad with a flat part and a part rising with the square of frequency.

The model bench fits every parameter at each corner from that corner's transistor S-parameter and noise runs at the trimmed code, then simulates the model between the same 50 ohm ports. The model's gain at 60.5 GHz (row model_gain), its noise figure, its S11 and S22 over the band, and its lowest gain in the band are rows of the table above. The input network's values are a fit to the band's impedance, not the circuit's element values, and they differ between corners. Outside 57 to 64 GHz the model only extrapolates (at 70 GHz and tt its S21 is 21.7 dB against the transistors' 19.7 dB).

Two records run through the model outside CI. The model sweep (doc/model_sweep.md, `make model-sweep`) gives gain, NF and match from 50 to 70 GHz at every corner and temperature. The code record (doc/model_codes.md, `make model-codes`) gives the model's gain and NF over all 64 trim codes, with the gain scaled by each code's first-stage current from a DC operating point of the transistors. That scaling alone leaves the model's S21 up to 1.33 dB (slow) from the transistors' away from the trimmed code, and the model's NF is fitted at the trimmed code only.

Trim logic
----------

sar_trim is synthesisable SystemVerilog. In the whole-chain benches it runs in ngspice's d_cosim, which draws no supply current, so its power is taken from the OpenROAD flow's power report instead.

The logic's testbench closes the loop around a behavioural model of the DAC, the replica with its sense resistor, and the comparator with an input offset of either sign. It runs every target code from 0 to 63, targets beyond both ends of the range, and resets at 13 points of the search, and checks the final code, the railed codes, the restart, the clock count to calib_done, the order of cal_en and calib_done, and that the outputs hold afterwards. A separate test in Icarus fails on any unknown output bit under and after reset. Both are rows of the table above (logic_bench and logic_reset).

The logic is placed and routed by the PDK's stock OpenROAD flow with a 20 ns clock and a 5% derate, and timed on the routed layout at the slow and fast corners, one corner at a time. rst_n is asynchronous and is bounded to half a clock period with no removal check. In the flow run of the CI run named above, the worst setup slack was 8.76 ns (slow), the worst hold slack 0.101 ns (fast), and the router, the antenna check and a final DRC check reported no violation. The flow's power report gives 65.3 uW for the logic at typical (1.20 V, 25 C) with the timing tool's default switching activity, most of it in the registers' clock pins and the clock tree. The logic runs only during the 1.6 us search and then idles with its clock running, so this figure is an upper bound for the idle logic's share of the supply power, which the power row does not include.
