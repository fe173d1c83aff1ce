* lumped inductor, q of 15 at 60.5 ghz

* the series resistance is fixed at band centre and has no temperature
* coefficient, so q falls below the band and rises above it
.subckt ind_q15 a b l=100p
L1 a mid {l}
R1 mid b {2*3.14159265358979*60.5e9*l/15}
.ends ind_q15
