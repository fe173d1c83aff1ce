# Core bench stalled at slow and 85 C

**Seen.** In the CI run of the redrawn core, lna_core's own bench (core) at slow and 85 C failed its operating point at one step of the vb search (gmin and source stepping both failed), fell through to a transient operating point and had not finished after 20 minutes, so the configuration never reached its verdict.

**Cause.** The core bench is a plain deck in the configuration of lna_core, which does not carry the solver settings of signoff/gurwave.toml (a 10 Gohm shunt at every node and gmin stepping from the start, review row I). The redrawn core, with the kit's rsil thermal network on for Rsense and a target copy of its own, needs them there as well.

**Fix.** The deck sets the same options itself. The bench then ran at slow in 13 s, core_s21 15.58 dB at 85 C (`signoff sim signoff/lna_core.toml core --corner slow`).
