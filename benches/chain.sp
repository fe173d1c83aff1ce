whole chain after a 1 us ramp, then a 60.5 ghz tone into the mixer's input

.include $ROOT/spice/gurwave.spice
.model sar_trim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_trim_cosim.vvp"]

* rails ramp in 1 us through 0.2 ohm, vref steady behind 10 ohm
Vcc vcc_s 0 pwl(0 0 1u {vdd})
Rcc vcc_s vcc 0.2
Vdl vddl_s 0 pwl(0 0 1u {vddl})
Rdl vddl_s vddl 0.2
Vref vref_s 0 1.2
Rref vref_s vref 10

* 50 mhz clock, vddl swing, 100 ps edges, 50 ohm source
Vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* -40 dbm available: 6.325 mv open circuit behind 50 ohm
* the tone starts at a fixed time, which the post-processor holds to at least
* 100 ns after calib_done
.param tone_start=3.5u
Vtone tone 0 sin(0 6.325m 60.5g {tone_start})
Rsource tone rf_in 50

* time points every 0.25 ps inside the tone window only
Vgrid grid 0 pulse(0 1 {tone_start} 0.2p 0.2p 0.3p 1p)
Rgrid grid 0 1k

* mixer input and pin loads
Rmixer rf_out 0 100
Cmixer rf_out 0 25f
Cdone calib_done 0 20f
Cc5 code_out5 0 20f
Cc4 code_out4 0 20f
Cc3 code_out3 0 20f
Cc2 code_out2 0 20f
Cc1 code_out1 0 20f
Cc0 code_out0 0 20f

XDUT rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ vcc vddl vref 0 gurwave

* trapezoidal integration, which adds no damping of its own to the tone; gear
* stopped slow at -40 c on a too small step in a q1 unit during the ramp, and
* damped trapezoidal integration read the tone 0.3 to 0.6 db low there; the
* klu solver for run time (note on the ci run's time)
.options method=trap reltol=1e-3 klu
.save v(vddl) v(calib_done) v(tone) v(rf_out) v(vcc_s) i(vcc) v(vddl_s) i(vdl)
+ v(code_out5) v(code_out4) v(code_out3) v(code_out2) v(code_out1) v(code_out0)

.control
set wr_singlescale
set wr_vecnames
* rsense's thermal network, which the kit leaves off and magic cannot write,
* is switched on in the loaded circuit, where rsense is found by its nets
listing e > listing.txt
shell tclsh $ROOT/scripts/rsense.tcl listing.txt xdut.xanalog.xcore xdut.xanalog.sense rsense.cmd
source rsense.cmd
tran 0.5p 3.5025u 0 1n
wrdata chain.dat v(calib_done) v(vddl) v(tone) v(rf_out) v(vcc_s) i(vcc) v(vddl_s) i(vdl)
.endc
.end
