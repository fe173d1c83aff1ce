# HBM and CDM record

The coupler's lines are the pad's only protection, so its discharge behaviour is recorded outside CI in doc/esd_record.md, written by `make esd-record` (scripts/esd_record.tcl). Each run is a transient of gurwave_analog on transistors, with lna_core extracted from its drawing and the other blocks from their schematics, made by benches/discharge.tcl through `signoff sim` on records/gurwave_esd.toml. That configuration includes the sign-off configuration and lies outside signoff/, because CI runs every configuration there. The record takes 14 runs, two at a time on one thread each, in a little over 3 minutes. `tclsh scripts/esd_record.tcl doc/esd_record.md --record-only` rewrites it from the logs in build/esd_record.

## Bench

The bench writes its own copy of the analog level into the run's folder and leaves spice/ untouched. In that copy the coupler's instance is found by its subcircuit's name, and each of its ports named rf_in, iso, cpl and thru is moved onto a probe net behind a zero-volt source, so that each line's end and each short's current are read at the coupler's own terminals. A short returned through a wire stand-in is read the same way, because the probe sits between the coupler and whatever follows it. Q1's base and emitter nets are those on lna_core's ports b1 and e1. A coupler that loses one of these port names stops the bench with a message naming its ports.

The rails and the trim code of the rf benches are scaled by one parameter. With the rails down every supply and logic source is at 0 V behind its usual source resistance. With the rails up the bench runs the rf benches' DC search and holds the code it finds with cal_en low (38 at tt and 27 C, 43 at slow and 85 C, 37 at slow and -40 C).

## HBM tester

The network is the HBM tester of Chapter 1 (section 1.2.1) of "Electrostatic discharge protection devices for radio-frequency and millimetre-wave applications" (T. Lim, PhD thesis, Université de Grenoble, 2013, in French). The thesis names the tester's stray capacitance C_S and its own capacitance C_T but gives no value for either, so the values below marked as chosen are this project's.

| Element | Value | Source |
|---|---|---|
| C_ESD, charged to 2 kV | 100 pF | thesis, Chapter 1 |
| R_ESD | 1.5 kohm | thesis, Chapter 1 |
| L_S | 7.5 uH | thesis, Chapter 1 |
| C_S, across R_ESD | 1 pF | chosen |
| C_T, from the pad to ground | 10 pF | chosen |
| relay closing | 0.1 ns ramp | chosen |

The charged capacitor is simulated as an uncharged 100 pF behind a 2 kV step. For any time after the relay closes this is the same circuit, and it leaves the biased operating point at zero volts on the tester's side. The run lasts 40 ns with a 10 ps step, which covers the current's peak at 12.5 ns. Halving the step moved Q1's Vbe and the isolated port's voltage by 0.2% at most and line b's currents by 0.7% (bench hbm_off, tt, 27 C), and a run takes about 15 s with the rails down and 30 s with the search.

With the landed three-section coupler the event sends 1.27 A through line a into the through short and under 0.53 mA along line b, the pad reaches 0.676 V at 11.8 ns and Q1's Vbe moves by at most 6.3 mV from its bias, at tt and at slow, rails up or down. The isolated port's largest excursion is -97 mV at 0.235 ns, on the tester's edge, and -12.7 mV near the current's peak.

## CDM-like pulse

The pulse follows Section III of "ESD mm-Wave-Circuit Protection: 3-dB Couplers" (M. Margalef-Rovira et al., IEEE Transactions on Electron Devices, 2021), which drives its coupler with a current of 5 A peak whose rising edge has a time constant of 170 ps, and reports 4.3 V at the protection's output at 150 ps. The paper gives neither the pulse's width nor its fall. The bench drives rf_in from an ideal current source with no tester capacitance, which rises with the paper's 170 ps time constant toward 5.014 A, so that it reaches 5 A at 1 ns, and then falls with the same time constant. The falling edge is then as steep as the rising one. The run lasts 3 ns with a 0.5 ps step, about 25 s. A 2 ps step read Q1's Vbe 1 to 2.5% smaller (bench cdm_off, tt, 27 C).

With the rails down Q1's Vbe reaches -3.78 V at 13 ps on the rising edge and +1.65 V at 1.01 ns on the falling one (cdm_off, tt, 27 C), and -3.75 to -3.76 V and +1.73 to +1.75 V at slow, 85 C and -40 C. The SG13G2 Process Specification (Rev. 1.2, section 3.1) gives npn13G2 an emitter-base breakdown of 1.0 V minimum and 1.6 V typical. The pad reaches 12.1 V and the isolated port -10.1 V, both at about 39 ps, against the paper's 4.3 V for its own coupler.

## Secondary protection

The estimate places the kit's smallest ESD cells, diodevdd_2kv from b1 to vcc and diodevss_2kv from vss to b1 (about 30 fF each at 0 V), on the bench's copy of the analog level, with match_in as drawn. The diodes' library comes with the header's diode corner. With them Q1's Vbe under the CDM-like pulse reaches -1.71 V and +1.44 V (cdm_secondary, tt, 27 C), and -1.68 to -1.77 V at slow. The noise figure at slow and 85 C rises from 7.879 dB (bench noise) to 9.595 dB (bench noise_secondary, the noise bench on that copy), 1.72 dB. That cost includes the mismatch that the diodes' capacitance puts on match_in, which was not re-centred for them.

## Left out

- The CDM-like event is a current into the pad with the rest of the chip at ground. The die's own charge, the package and a field-induced discharge are not modelled.
- Neither event is run at the negative polarity or at the fast corner.
- The coupler is its lumped model, so the lines' and the shorts' current capacity (1.27 A for tens of ns, 5 A for 1 ns) and the vias of the shorts are not checked.
- Q1's Vbe is b1 less e1, which includes the ballast resistors. The units' own junctions are not probed.
- With the rails down each supply is held at 0 V through its source resistance. A floating, unpowered rail is not run.
- The diode pair's own robustness is not judged, and match_in is not re-centred for it.
