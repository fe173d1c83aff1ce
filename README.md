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

The first stage, the trim path, the reset and the drawn core have all changed since the last whole run, so that run's table no longer describes the design and has been removed. Every bench now runs on the extracted lna_core. Figures from single-bench runs on the present design are given, with the run that made each, in doc/design_review.rst and doc/notes. The one row known to miss is the noise figure at 85 C, 8.91 dB at slow and 7.56 dB at tt against 7.5 dB on the extracted core (noise bench in the CI run of this change), which stands in signoff/pending with its attempts.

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
