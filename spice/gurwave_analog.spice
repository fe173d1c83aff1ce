* every analog block of gurwave, with the logic's nets brought out

.include ind_q15.spice
.include coupler.spice
.include match_in.spice
.include match_mid.spice
.include match_out.spice
.include e_return.spice
.include wiring.spice

.subckt gurwave_analog rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2
+ code_out1 code_out0 vcc vddl vref vss clk_int rst_n cmp code5 code4 code3 code2 code1 code0
+ cal_en calib_done_i

* pad and protection, cpl and thru shorted
XCpad rf_in vss cparasitic C=15f
Xcoupler rf_in iso vss vss vss coupler

* rf path
Xmatch_in iso b1 vb vss match_in
Xcore b1 e1 c1 b2 e2 c2 vb erep rep_c sense vcc vss q1_collector qc1_emitter q2_collector
+ qc2_emitter cas1_return cas2_return casr_return sense_return lna_core
Xwiring q1_collector qc1_emitter q2_collector qc2_emitter cas1_return cas2_return casr_return
+ sense_return vss core_wiring
Xmatch_mid c1 b2 vb vcc vss match_mid
Xmatch_out c2 rf_out vcc vss match_out
Xe_return e1 e2 erep vss e_return

* bias and trim
Xmirror rep_c rep_c cal_en sense pbias vcc vddl vss sense_mirror
Xbias code5 code4 code3 code2 code1 code0 cal_en vref vb gref gref pbias vcc vddl vss bias_dac
Xdivider vref half sense_return vss vref_divider
Xcomparator sense half clk_cmp cmp vddl vss comparator

* reset, clock and pins
Xpor vcc vddl vref rst_n vss por
Xclock clk calib_done_i clk_int clk_cmp vddl vss clock_buffer
Xpins calib_done_i code5 code4 code3 code2 code1 code0 calib_done code_out5 code_out4 code_out3
+ code_out2 code_out1 code_out0 vddl vss out_buffer
.ends gurwave_analog
