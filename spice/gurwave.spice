* gurwave: the analog blocks and the trim logic in d_cosim

.include gurwave_analog.spice
.include sar_trim_cosim.spice

.subckt gurwave rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2 code_out1
+ code_out0 vcc vddl vref vss
Xanalog rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ vcc vddl vref vss clk_int rst_n cmp code5 code4 code3 code2 code1 code0 cal_en calib_done_i
+ gurwave_analog
Xlogic clk_int rst_n cmp code5 code4 code3 code2 code1 code0 cal_en calib_done_i vddl vss
+ sar_trim_cosim
.ends gurwave
