# HBM and CDM record

Written by `make esd-record` (tclsh scripts/esd_record.tcl doc/esd_record.md), a generated file. Each discharge into rf_in is a transient of the whole analog circuit, gurwave_analog on transistors with lna_core extracted from its drawing and the other blocks from their schematics, run by `signoff sim` on records/gurwave_esd.toml (benches/discharge.tcl). The HBM event is the 2 kV network of a human-body-model tester with its parasitics, run for 40 ns with a 10 ps step, with the rails down (every supply at 0 V through its source resistance) and up (at the trim code of the rf benches' DC search, cal_en low). The CDM-like event is a 5 A current pulse with a rising time constant of 170 ps, run for 3 ns with a 0.5 ps step with the rails down. The element values, their sources and what the record leaves out are given in the note on the ESD record (doc/notes/esd-record.md). No row judges these figures.

Currents are read through zero-volt probes at the coupler's ports in the bench's copy of the analog netlist, positive from the pad into line a and out of the coupler at every other port. Q1's Vbe is b1 less e1, so it holds the ballast's drop, and its rise and fall, like b1's, are taken from its value at the operating point. Each peak is the extreme of larger magnitude, with its sign. The isolated port is read over the first ns and over the span in which the tester's current is within 10% of its peak. A run that did not finish is listed as such.

The last of these runs ended at 2026-12-23 15:59 UTC.

## Voltages

| Event | Rails | Corner | Temperature | Code | Tester current | Pad, V(rf_in) | b1: bias, rise / fall | Q1 Vbe: bias, rise / fall | iso, first ns | iso, near the current's peak |
|---|---|---|---|---|---|---|---|---|---|---|
| HBM 2 kV | down | tt | 27 C |  | 1.27 A at 12.5 ns | 0.676 V at 11.8 ns | 0 V, 0.0938 mV / -6.19 mV | 0 V, 0.0938 mV at 19.9 ns / -6.19 mV at 0.225 ns | -97.3 mV at 0.235 ns | -12.7 mV at 6.88 ns |
| HBM 2 kV | up | tt | 27 C | 38 | 1.27 A at 12.5 ns | 0.676 V at 11.8 ns | 1.04 V, 0.633 mV / -6.19 mV | 1.04 V, 0.632 mV at 9.16 ns / -6.2 mV at 0.225 ns | -97.3 mV at 0.235 ns | -12.7 mV at 6.88 ns |
| CDM-like 5 A | down | tt | 27 C |  | 5 A at 1 ns | 12.1 V at 0.0386 ns | 0 V, 1.68 V / -3.64 V | 0 V, 1.65 V at 1.01 ns / -3.78 V at 0.0132 ns | -10.1 V at 0.0386 ns | 4.94 V at 1.02 ns |
| CDM-like 5 A, diode pair at b1 | down | tt | 27 C |  | 5 A at 1 ns | 11 V at 0.0448 ns | 0 V, 1.44 V / -1.64 V | 0 V, 1.44 V at 1.01 ns / -1.71 V at 0.0127 ns | -8.75 V at 0.0448 ns | 5.04 V at 1.02 ns |
| HBM 2 kV | down | slow | 85 C |  | 1.27 A at 12.5 ns | 0.676 V at 11.8 ns | 0 V, 0.0945 mV / -6.24 mV | 0 V, 0.0945 mV at 19.5 ns / -6.24 mV at 0.225 ns | -97.4 mV at 0.235 ns | -12.7 mV at 6.88 ns |
| HBM 2 kV | up | slow | 85 C | 43 | 1.27 A at 12.5 ns | 0.676 V at 11.8 ns | 0.987 V, 0.627 mV / -6.24 mV | 0.987 V, 0.627 mV at 9.88 ns / -6.25 mV at 0.225 ns | -97.4 mV at 0.235 ns | -12.7 mV at 6.88 ns |
| CDM-like 5 A | down | slow | 85 C |  | 5 A at 1 ns | 12 V at 0.0402 ns | 0 V, 1.74 V / -3.62 V | 0 V, 1.73 V at 1.01 ns / -3.75 V at 0.0137 ns | -9.99 V at 0.0407 ns | 4.37 V at 1.02 ns |
| CDM-like 5 A, diode pair at b1 | down | slow | 85 C |  | 5 A at 1 ns | 10.9 V at 0.0472 ns | 0 V, 1.46 V / -1.63 V | 0 V, 1.46 V at 1.01 ns / -1.68 V at 0.0132 ns | -8.71 V at 0.0467 ns | 4.39 V at 1.02 ns |
| HBM 2 kV | down | slow | -40 C |  | 1.27 A at 12.5 ns | 0.676 V at 11.8 ns | 0 V, 0.0943 mV / -6.19 mV | 0 V, 0.0943 mV at 19.9 ns / -6.19 mV at 0.225 ns | -97.4 mV at 0.235 ns | -12.7 mV at 6.88 ns |
| HBM 2 kV | up | slow | -40 C | 37 | 1.27 A at 12.5 ns | 0.676 V at 11.8 ns | 1.11 V, 0.638 mV / -6.2 mV | 1.11 V, 0.637 mV at 9.2 ns / -6.21 mV at 0.225 ns | -97.4 mV at 0.235 ns | -12.7 mV at 6.88 ns |
| CDM-like 5 A | down | slow | -40 C |  | 5 A at 1 ns | 12.2 V at 0.0403 ns | 0 V, 1.78 V / -3.63 V | 0 V, 1.75 V at 1.01 ns / -3.76 V at 0.0137 ns | -10 V at 0.0403 ns | 4.35 V at 1.02 ns |
| CDM-like 5 A, diode pair at b1 | down | slow | -40 C |  | 5 A at 1 ns | 11 V at 0.0468 ns | 0 V, 1.51 V / -1.7 V | 0 V, 1.51 V at 1.01 ns / -1.77 V at 0.0132 ns | -8.73 V at 0.0473 ns | 4.42 V at 1.02 ns |

## Currents

| Event | Rails | Corner | Temperature | Line a at rf_in | Through short | Coupled short | Line b at iso |
|---|---|---|---|---|---|---|---|
| HBM 2 kV | down | tt | 27 C | 1.27 A at 12.5 ns | 1.27 A at 12.5 ns | 0.476 mA at 0.145 ns | -0.385 mA at 0.145 ns |
| HBM 2 kV | up | tt | 27 C | 1.27 A at 12.5 ns | 1.27 A at 12.5 ns | 0.476 mA at 0.145 ns | -0.385 mA at 0.145 ns |
| CDM-like 5 A | down | tt | 27 C | 5 A at 1 ns | 5 A at 1 ns | -0.228 A at 1.02 ns | 0.222 A at 1.01 ns |
| CDM-like 5 A, diode pair at b1 | down | tt | 27 C | 5 A at 1 ns | 5 A at 1 ns | -0.234 A at 1.02 ns | 0.225 A at 1.01 ns |
| HBM 2 kV | down | slow | 85 C | 1.27 A at 12.5 ns | 1.27 A at 12.5 ns | 0.523 mA at 0.145 ns | -0.423 mA at 0.145 ns |
| HBM 2 kV | up | slow | 85 C | 1.27 A at 12.5 ns | 1.27 A at 12.5 ns | 0.522 mA at 0.145 ns | -0.423 mA at 0.145 ns |
| CDM-like 5 A | down | slow | 85 C | 5 A at 1 ns | 5 A at 0.968 ns | -0.228 A at 0.0722 ns | -0.218 A at 0.0212 ns |
| CDM-like 5 A, diode pair at b1 | down | slow | 85 C | 5 A at 1 ns | 5 A at 0.97 ns | 0.217 A at 0.0177 ns | -0.21 A at 0.0147 ns |
| HBM 2 kV | down | slow | -40 C | 1.27 A at 12.5 ns | 1.27 A at 12.5 ns | 0.523 mA at 0.145 ns | -0.423 mA at 0.145 ns |
| HBM 2 kV | up | slow | -40 C | 1.27 A at 12.5 ns | 1.27 A at 12.5 ns | 0.522 mA at 0.145 ns | -0.423 mA at 0.145 ns |
| CDM-like 5 A | down | slow | -40 C | 5 A at 1 ns | 5 A at 0.968 ns | -0.229 A at 0.0719 ns | -0.219 A at 0.0212 ns |
| CDM-like 5 A, diode pair at b1 | down | slow | -40 C | 5 A at 1 ns | 5 A at 0.97 ns | 0.217 A at 0.0177 ns | -0.21 A at 0.0147 ns |

## Secondary protection

The CDM-like rows with the diode pair at b1 put the kit's diodevdd_2kv from b1 to vcc and diodevss_2kv from vss to b1, its smallest ESD cells (about 30 fF each at 0 V), on a copy of the analog netlist made by the bench, with match_in as drawn. The noise figure below is the highest from 57 to 64 GHz, from the noise bench and from the same bench on that copy (bench noise_secondary). The diode pair costs 1.72 dB of noise figure at slow and 85 C. This is an estimate for a note, not a change of the product.

| Netlist | Corner | Temperature | Code | Noise figure |
|---|---|---|---|---|
| as drawn | slow | 85 C | 43 | 7.879 dB |
| diode pair at b1 | slow | 85 C | 43 | 9.595 dB |

## Runs

| Bench | Corner | Temperature | Command | Status |
|---|---|---|---|---|
| hbm_off | tt | 27 C | `signoff sim records/gurwave_esd.toml hbm_off --corner tt --samples 0 --at temp=27` | finished |
| hbm_on | tt | 27 C | `signoff sim records/gurwave_esd.toml hbm_on --corner tt --samples 0 --at temp=27` | finished |
| cdm_off | tt | 27 C | `signoff sim records/gurwave_esd.toml cdm_off --corner tt --samples 0 --at temp=27` | finished |
| cdm_secondary | tt | 27 C | `signoff sim records/gurwave_esd.toml cdm_secondary --corner tt --samples 0 --at temp=27` | finished |
| hbm_off | slow | 85 C | `signoff sim records/gurwave_esd.toml hbm_off --corner slow --samples 0 --at temp=85` | finished |
| hbm_on | slow | 85 C | `signoff sim records/gurwave_esd.toml hbm_on --corner slow --samples 0 --at temp=85` | finished |
| cdm_off | slow | 85 C | `signoff sim records/gurwave_esd.toml cdm_off --corner slow --samples 0 --at temp=85` | finished |
| cdm_secondary | slow | 85 C | `signoff sim records/gurwave_esd.toml cdm_secondary --corner slow --samples 0 --at temp=85` | finished |
| noise | slow | 85 C | `signoff sim records/gurwave_esd.toml noise --corner slow --samples 0 --at temp=85` | finished |
| noise_secondary | slow | 85 C | `signoff sim records/gurwave_esd.toml noise_secondary --corner slow --samples 0 --at temp=85` | finished |
| hbm_off | slow | -40 C | `signoff sim records/gurwave_esd.toml hbm_off --corner slow --samples 0 --at temp=-40` | finished |
| hbm_on | slow | -40 C | `signoff sim records/gurwave_esd.toml hbm_on --corner slow --samples 0 --at temp=-40` | finished |
| cdm_off | slow | -40 C | `signoff sim records/gurwave_esd.toml cdm_off --corner slow --samples 0 --at temp=-40` | finished |
| cdm_secondary | slow | -40 C | `signoff sim records/gurwave_esd.toml cdm_secondary --corner slow --samples 0 --at temp=-40` | finished |

0 of 14 runs did not finish.
