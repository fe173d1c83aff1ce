* trim logic in icarus through d_cosim

* the deck defines the model sar_trim_vvp, because only it knows the
* project's path: .model sar_trim_vvp d_cosim simulation="ivlng"
* + sim_args=["$ROOT/build/logic/sar_trim_cosim.vvp"]
.subckt sar_trim_cosim clk rst_n cmp code5 code4 code3 code2 code1 code0 cal_en calib_done vddl vss

* analog to logic, one threshold
* an unknown band between two thresholds makes every rising clock two posedges
* in icarus (0 to x, then x to 1), so the search ran at twice the clock
Ain [clk rst_n cmp] [dclk drst_n dcmp] logic_in
.model logic_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p)

Atrim [dclk drst_n dcmp] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcal_en dcalib_done] sar_trim_vvp

* logic to analog, levels at the nominal rail of the corner
Aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcal_en dcalib_done]
+ [code5 code4 code3 code2 code1 code0 cal_en calib_done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl}
+ input_load=1f t_rise=50p t_fall=50p)
.ends sar_trim_cosim
