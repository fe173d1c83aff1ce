# gurwave

gurwave is a 57 to 64 GHz low-noise receive input on IHP SG13G2 for the millimetre-wave ports of a line card. Its ESD protection is a 3-dB quadrature coupler in series with the RF pad, whose through and coupled ports are shorted to ground: energy below the band is returned to ground, while the band is reflected from both shorts and leaves at the isolated port. Two npn13G2 cascode stages follow. The first-stage current is trimmed once at power-up by a 6-bit successive-approximation loop, which compares a replica's current, sensed on an rsil resistor, with half of the 1.2 V reference.

```
rf_in ─[coupler]─ iso ─[match_in]─ b1 ─[lna_core: Q1, cascode]─ c1 ─[match_mid]─ b2 ─[lna_core: Q2, cascode]─ c2 ─[match_out]─ rf_out
 15 fF pad   cpl, thru to vss       │
                                    vb ──[bias_dac]── code[5:0], cal_en
              replica ─ rep_c ─[sense_mirror]─ sense ─┐
vref ─[vref_divider]─ half ───────────────────────────┴─[comparator]─ cmp ─┐
clk ─[clock_buffer]─ clk_int ──────────────────────────────────────────────┤ sar_trim (d_cosim)
vcc, vddl, vref ─[por]─ rst_n ─────────────────────────────────────────────┘   ─ calib_done, code ─[out_buffer]─ pins
```

## Results

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated wire loads, hand-written SPICE above them), and none from a layout or a model. All were made by one `signoff run signoff/gurwave.toml` (configuration gurwave) from .ci/run on a clean clone. The typical column is the tt corner at 27 C, and the worst column gives the worst value over the three corners and the temperatures that the row runs at, with where it fell. The rows that are missed stand in signoff/pending.

| Figure | Limit | Bench | Typical | Worst | Where |
|---|---|---|---|---|---|
| S21, lowest over 57 to 64 GHz | at least 10 dB | sparam | 22.7 dB | 12.4 dB | slow, 85 C |
| S11, highest over 57 to 64 GHz | at most -8 dB | sparam | -13.8 dB | -13.3 dB | slow, -40 C |
| Noise figure, highest over 57 to 64 GHz, from .noise | at most 7.5 dB | noise | 5.74 dB | 8.82 dB, missed | slow, 85 C |
| Rollett K, lowest from 1 to 120 GHz | at least 1 | sparam | 7.69 | 2.06 | fast, -40 C |
| \|delta\|, highest from 1 to 120 GHz | at most 1 | sparam | 0.744 | 0.744 | fast, 27 C |
| Transfer from pad to first base, 10 MHz to 5 GHz | at most -15 dB | esd | -29.2 dB | -28.6 dB | slow, -40 C |
| Pad against the source's open-circuit voltage, 10 MHz to 5 GHz (project row) | at most -10 dB | esd | -13.3 dB | -13.2 dB | slow, 85 C |
| Phase margin of the DAC reference loop | at least 45 deg | refloop | 76.3 deg | 73.2 deg | fast, -40 C |
| First-stage current against target after the trim | within 5% | cal | 1.05% (-40 C), 1.72% (85 C) | 2.22% | fast, 85 C |
| The same with mismatch, 20 samples a corner | within 5% | cal | | not measured, one run stopped | slow, sample 10 |
| The same with both rails at 1.82 V and 1.02 V (project row) | within 5% | cal | | 0.86% | slow, -40 C |
| Clock cycles from reset release to calib_done | at most 100 | cal | 80.4 | 80.7 | fast, 85 C |
| Transducer gain at 60.5 GHz into the mixer's input | at least 10 dB | chain | 21.3 dB | 11.1 dB | slow, 85 C |
| Supply power after calibration, both rails | at most 28 mW | chain | 20.0 mW | | |
| Analog rail at reset release, 1 ms ramp | at least 1.7 V | por | 1.80 V | 1.80 V | slow, 27 C |
| Logic rail at reset release, 1 ms ramp | at least 0.9 V | por | 1.00 V | 1.00 V | slow, -40 C |
| Analog and logic rails at reset release, 1 us ramp | at least 1.7 V and 0.9 V | por | 2.00 V and 1.20 V | 1.90 V and 1.14 V | slow, -40 C |
| Coupler insertion loss at 60.5 GHz, 50 ohm (stretch) | at most 2.3 dB | coupler | 1.93 dB | 2.06 dB | slow |
| Coupler transfer from 10 MHz to 5 GHz, 50 ohm (stretch) | at most -12 dB | coupler | -14.3 dB | -14.3 dB | slow |

On a 1 us ramp the reset releases after both rails have settled, so those rows read the rails themselves. The trimmed code at tt is 32 at 27 C and 35 at 85 C. The trim logic's own supply power is not in ngspice, because d_cosim draws no current, so the power row counts both rails without it. The whole run took 19 minutes on 8 cores.

The inductors and the coupler's lines are one lumped model: the metal's DC resistance in series with a skin-effect branch, sized so that Q is 15 at 60.5 GHz. It has no temperature coefficient.

## Running it

The project needs the `signoff` command of this machine, which runs every bench at every corner and judges each figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. It also needs ngspice 45 with its d_cosim and Icarus libraries, xschem, Icarus Verilog, Magic (which draws lna_core), KLayout (the kit's PCells for the larger npn13G2 devices, its DRC deck and the layout plot), netgen, tclsh with tcltest, and the IHP SG13G2 PDK under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make main` | Netlists the schematics, compiles the trim logic, draws lna_core and runs the whole chain at typical, printing its figures |
| `make test` | Builds everything and runs the measurement tests (tclsh tests/all.tcl); .ci/run calls it |
| `make signoff` | Builds everything and runs `signoff run signoff/gurwave.toml` |
| `make crossings` | Runs each block's shortest bench at the crossing corners of crossings/gurwave_crossings.toml and records the result, failures too, in doc/crossings.md (outside CI) |
| `make layout-png` | Plots the drawn lna_core into doc/lna_core_layout.png with KLayout |

.ci/run installs the Debian packages that it uses, builds from source, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: lna_core, bias_dac, sense_mirror, comparator, vref_divider, por, clock_buffer, out_buffer |
| layout | the Magic Tcl script that draws lna_core, the KLayout step that makes the kit's npn13G2 PCells of larger Nx, the wiring-inductance estimate and the plot command |
| crossings | the configuration of the crossing corners, which includes the sign-off configuration |
| spice | hand-written passive models (ind_q15, coupler, match_in, match_mid, match_out, e_return), the d_cosim wrapper and the two levels above the cells, gurwave_analog and gurwave |
| rtl | the trim logic sar_trim and its d_cosim wrapper |
| benches | the sign-off benches: sparam, noise and esd (a Tcl command bench with the DC search), cal (a Tcl command bench, the DC search and then the clocked trim), chain, por, trip, refloop, coupler, and core for lna_core's own configuration |
| scripts | the figure computations, the crossing runs and the results table, in Tcl |
| tests | tcltest cases of the figure computations on circuits and waveforms of known answer, and the planted faults |
| doc | the design review and the notes on design failures |
