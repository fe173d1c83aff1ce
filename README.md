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

@RESULTS@

The trim's error budget allows 5% for Ic1 against its target. The mismatch run's worst sample at each corner, which holds quantisation, the comparator, self-heating and the mismatch of the replica against Q1, is 4.09% at tt (sample 10), 4.27% at slow (sample 14) and 4.79% at fast (sample 14), 60 of 60 samples to a figure (signoff sim of the cal bench with 20 samples at each corner on the compact drawing, the same figures as the whole run above). The supply term, a trim decided at 1.75 V and 0.95 V and then run at 2.1 V, adds 0.65 to 0.95% at every corner and crossing and 1.30% at slow devices with fast passives and -40 C (the [crossing record](doc/crossings.md), written by `make crossings`), against 0.5% in the budget. It raises Ic1, so it moves the worst samples, which sit below their targets, towards them. It stands in signoff/pending with the noise figure at slow and 85 C.

The [datasheet](doc/datasheet.rst) gives every figure with its source, the operating conditions, the search's peak current, the load on vref and the logic's power. The notes in doc/notes record each design failure met, with its cause and fix, and the [design review](doc/design_review.rst) the review's findings.

The inductors and the coupler's lines are one lumped model: the metal's DC resistance in series with a skin-effect branch, sized so that Q is 15 at 60.5 GHz. It has no temperature coefficient.

## Running it

The project needs the `signoff` command of this machine, which runs every bench at every corner and judges each figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. It also needs ngspice 45 with its d_cosim and Icarus libraries, xschem, Icarus Verilog, Magic (which draws lna_core), KLayout (the kit's PCells for the larger npn13G2 devices, its DRC deck and the layout plot), netgen, OpenVAF (the behavioural model), OpenROAD and Yosys with OpenROAD-flow-scripts in $FLOW_HOME (the trim logic's flow), gnuplot (the datasheet's plots), tclsh with tcltest, and the IHP SG13G2 PDK under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make main` | Netlists the schematics, compiles the trim logic, draws lna_core and runs the whole chain at typical, printing its figures |
| `make test` | Builds everything and runs the measurement tests (tclsh tests/all.tcl); .ci/run calls it |
| `make signoff` | Builds everything and runs `signoff run signoff/gurwave.toml` |
| `make crossings` | Runs each block's shortest bench at the crossing corners of crossings/gurwave_crossings.toml and records the result, failures too, in doc/crossings.md (outside CI) |
| `make layout-png` | Plots the drawn lna_core into doc/lna_core_layout.png with KLayout |
| `make flow` | Runs the trim logic through the stock OpenROAD flow into build/flow and prints its slack, route violations and logic power (about a minute on one core) |
| `make datasheet` | Writes the datasheet's tables (doc/datasheet_figures.rst, doc/datasheet_supply.rst), the README's results table (doc/results.md) and the plots in doc/plots from the last whole run of signoff/gurwave.toml; `RUN="..."` names that run |
| `make model` | Compiles model/gurwave_amp.va with OpenVAF into build/model/gurwave_amp.osdi (part of `make all`) |
| `make model-codes` | Records the transistors' and the fitted model's S21 and NF at 60.5 GHz over all 64 trim codes at tt, slow and fast in doc/model_codes.md (outside CI, about 8 minutes) |
| `make model-sweep` | Records the fitted model's gain, NF and match from 50 to 70 GHz at every corner and temperature in doc/model_sweep.md (outside CI) |

.ci/run installs the Debian packages that it uses, builds from source, runs `make test`, prints signoff/pending, runs `signoff run` on every configuration in signoff/, and then writes the datasheet's tables and plots into build/doc from that run. @CITIME@

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: lna_core, bias_dac, sense_mirror, comparator, vref_divider, por, clock_buffer, out_buffer |
| layout | the Magic Tcl script that draws lna_core, the KLayout step that makes the kit's npn13G2 PCells of larger Nx, the wiring-inductance estimate and the plot command |
| crossings | the configuration of the crossing corners, which includes the sign-off configuration |
| spice | hand-written passive models (ind_q15, coupler, match_in, match_mid, match_out, e_return), the d_cosim wrapper and the two levels above the cells, gurwave_analog and gurwave |
| rtl | the trim logic sar_trim and its d_cosim wrapper |
| flow | the OpenROAD flow's configuration, SDC, track and routing settings, and the timing session of the routed trim logic |
| model | the Verilog-A model of gain, noise and match |
| benches | the sign-off benches: sparam, noise and esd (a Tcl command bench with the DC search), cal (a Tcl command bench, the DC search and then the clocked trim), chain, por, trip, refloop, coupler, model (the fitted Verilog-A model against the transistors), model_codes (the same at every trim code, for make model-codes, no row), logic (the self-checking testbench of sar_trim around a model of the DAC, replica and comparator, and its reset test, both in Icarus), flow (the trim logic through OpenROAD), supply (the supply crossing), and core for lna_core's own configuration |
| scripts | the figure computations, the model's fit, sweep and code records, the flow's report readers, the crossing runs, the datasheet's tables and plots, in Tcl |
| tests | tcltest cases of the figure computations, the fit, the report readers and the datasheet's tables, on inputs of known answer; and the planted faults (coupler ports swapped, an inductor slip in match_mid, a replica emitter off its ballast in the drawing, a trim bit decided on the wrong comparator polarity) |
| doc | the datasheet, the design review, the crossing and model records, and the notes on design failures |
