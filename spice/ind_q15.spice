* lumped inductor, q of 15 at 60.5 ghz

* metal resistance at dc
* the line is taken as 1 ph a micron and 6 um wide on topmetal2 (11 mohm
* a square), which is 1.8 mohm a picohenry
.func ind_dc_resistance(l) {0.011*l/6e-12}

* skin-effect branch, a resistor shunted by a small inductor
* its corner sits at 30 ghz, so at 60.5 ghz the branch adds 0.8 of its
* resistor and 0.4/omega of it as inductance, and the total series
* resistance is omega l / 15 there. the main inductor gives up that
* reactance so the inductance at band centre stays l
.func ind_omega() {3.80132711084e11}
.func ind_skin_resistance(l) {1.25*(ind_omega()*l/15 - ind_dc_resistance(l))}
.func ind_skin_inductance(l) {2*ind_skin_resistance(l)/ind_omega()}
.func ind_main_inductance(l) {l - 0.4*ind_skin_resistance(l)/ind_omega()}

.subckt ind_q15 a b l=100p
L1 a dc {ind_main_inductance(l)}
R1 dc skin {ind_dc_resistance(l)}
R2 skin b {ind_skin_resistance(l)}
L2 skin b {ind_skin_inductance(l)}
.ends ind_q15
