* three-section lumped 3-db quadrature coupler, 60.5 ghz in 50 ohm

* one section of the coupled pair, each line the ind_q15 model
* only the main inductors couple, so their factor is raised until the
* mutual inductance is k l at band centre
.subckt coupler_section a0 a1 b0 b1 l=96.7p k=0.71
La a0 da {ind_main_inductance(l)}
Rda da sa {ind_dc_resistance(l)}
Rsa sa a1 {ind_skin_resistance(l)}
Lsa sa a1 {ind_skin_inductance(l)}
Lb b0 db {ind_main_inductance(l)}
Rdb db sb {ind_dc_resistance(l)}
Rsb sb b1 {ind_skin_resistance(l)}
Lsb sb b1 {ind_skin_inductance(l)}
Kab La Lb {k*l/ind_main_inductance(l)}
.ends coupler_section

* line a runs rf_in to thru, line b runs cpl to iso
.subckt coupler rf_in iso cpl thru vss

* 290 ph a line and k of 0.71 in all, cut in three
X1 rf_in a1 cpl b1 coupler_section l=96.7p k=0.71
X2 a1 a2 b1 b2 coupler_section l=96.7p k=0.71
X3 a2 thru b2 iso coupler_section l=96.7p k=0.71

* line to ground, 34 ff a line
* the rf_in end has none, because the 15 ff pad takes its place
XCga1 a1 vss cap_cmim w=2.696u l=2.696u
XCga2 a2 vss cap_cmim w=2.696u l=2.696u
XCga3 thru vss cap_cmim w=1.891u l=1.891u
XCgb0 cpl vss cap_cmim w=1.891u l=1.891u
XCgb1 b1 vss cap_cmim w=2.696u l=2.696u
XCgb2 b2 vss cap_cmim w=2.696u l=2.696u
XCgb3 iso vss cap_cmim w=1.891u l=1.891u

* line to line, 83 ff in all
* the rf_in end is cut from 13.8 ff to 4.5 ff, the rest of the pad
XCm0 rf_in cpl cap_cmim w=1.680u l=1.680u
XCm1 a1 b1 cap_cmim w=4.242u l=4.242u
XCm2 a2 b2 cap_cmim w=4.242u l=4.242u
XCm3 thru iso cap_cmim w=2.984u l=2.984u
.ends coupler
