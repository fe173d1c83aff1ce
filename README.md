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

The figures below are from the schematic (xschem leaf cells with junction areas and estimated wire loads, hand-written SPICE above them), and none is from a layout or a model. Each was made by `signoff sim signoff/gurwave.toml BENCH --corner tt` with the bench named, at 27 C unless the row says otherwise. Rows at the slow and fast corners are run by `signoff run signoff/gurwave.toml`; what they miss is listed in signoff/pending.

| Figure | Limit | Value | Bench | Corner |
|---|---|---|---|---|
| S21, lowest over 57 to 64 GHz | at least 10 dB | 22.7 dB (19.0 dB at 85 C) | sparam | tt |
| S11, highest over 57 to 64 GHz | at most -8 dB | -13.8 dB | sparam | tt |
| Noise figure, highest over 57 to 64 GHz, from .noise | at most 7.5 dB | 5.74 dB (6.95 dB at 85 C) | noise | tt |
| Rollett K, lowest from 1 to 120 GHz | at least 1 | 7.7 (4.6 at -40 C) | sparam | tt |
| \|delta\|, highest from 1 to 120 GHz | at most 1 | 0.74 | sparam | tt |
| Transfer from pad to first base, 10 MHz to 5 GHz | at most -15 dB | -29.2 dB | esd | tt |
| Phase margin of the DAC reference loop | at least 45 deg | 76.3 deg | refloop | tt |
| First-stage current against target after the trim | within 5% | 1.05% at -40 C, 1.72% at 85 C | cal | tt |
| Clock cycles from reset release to calib_done | at most 100 | 80.4 | cal | tt |
| Transducer gain at 60.5 GHz into the mixer's input | at least 10 dB | 21.3 dB | chain | tt |
| Supply power after calibration, both rails | at most 28 mW | 20.0 mW | chain | tt |
| Analog rail at reset release, 1 us and 1 ms ramps | at least 1.7 V | 2.00 V and 1.80 V | por | tt |
| Logic rail at reset release, 1 us and 1 ms ramps | at least 0.9 V | 1.20 V and 1.00 V | por | tt |
| Coupler insertion loss at 60.5 GHz, 50 ohm | stretch, at most 2.3 dB | 1.93 dB | coupler | tt |
| Coupler transfer from 10 MHz to 5 GHz, 50 ohm | stretch, at most -12 dB | -14.3 dB | coupler | tt |

The trimmed code at tt is 32 at 27 C and 35 at 85 C. The trim logic's own supply power is not in ngspice, because d_cosim draws no current, so the power row counts both rails without it.

The inductors are one lumped model of Q 15 at 60.5 GHz, whose series resistance is fixed at 2 pi 60.5 GHz L / 15 and has no temperature coefficient.

## Running it

The project needs the `signoff` command of this machine, which runs every bench at every corner and judges each figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. It also needs ngspice 45 with its d_cosim and Icarus libraries, xschem, Icarus Verilog, tclsh with tcltest, and the IHP SG13G2 PDK under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make main` | Netlists the schematics, compiles the trim logic and runs the whole chain at typical, printing its figures |
| `make test` | Builds everything and runs the measurement tests (tclsh tests/all.tcl); .ci/run calls it |
| `make signoff` | Builds everything and runs `signoff run signoff/gurwave.toml` |

.ci/run installs the Debian packages that it uses, builds from source, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: lna_core, bias_dac, sense_mirror, comparator, vref_divider, por, clock_buffer, out_buffer |
| spice | hand-written passive models (ind_q15, coupler, match_in, match_mid, match_out, e_return), the d_cosim wrapper and the two levels above the cells, gurwave_analog and gurwave |
| rtl | the trim logic sar_trim and its d_cosim wrapper |
| benches | the sign-off benches: sparam, noise, esd (a Tcl command bench with the DC search), cal, chain, por, refloop, coupler |
| scripts | the figure computations, in Tcl |
| tests | tcltest cases of the figure computations on circuits and waveforms of known answer, and the planted faults |
| doc | the design review and the notes on design failures |
