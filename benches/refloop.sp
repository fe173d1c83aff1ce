refloop: loop gains of the bias_dac reference ota, broken between ota_out and gref, and of the sense
* mirror ota, broken between rep_c and rep_s

.include $ROOT/spice/gurwave_analog.spice

vcc_src vcc_in 0 {vdd}
rvcc vcc_in vcc 0.2
vddl_src vddl_in 0 {vddl}
rvddl vddl_in vddl 0.2
vref_src vref_in 0 1.2
rvref vref_in vref 10

* code 32, search running
vcode5 code5 0 {vddl}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcal cal_en 0 {vddl}

xdac code5 code4 code3 code2 code1 code0 cal_en vref vb ota_out gref pbias vcc vddl 0 bias_dac

* rf side of vb: 2 pF of decoupling (3 pF with the cell's own) and 36 base currents
cvb vb 0 2p
rvb vb 0 50k

* tian probe, dc closed: vprobe in series, iprobe into the ota side
vprobe gref ota_out dc 0 ac 0
iprobe 0 ota_out dc 0 ac 0

* sense mirror around the replica, with its own closed reference at the same code
xdac_m code5 code4 code3 code2 code1 code0 cal_en vref m_vb m_gref m_gref m_pbias vcc vddl 0 bias_dac
riso iso 0 50
xmatch_in iso b1 m_vb 0 match_in
xcore b1 e1 c1 b2 e2 c2 m_vb erep rep_c sense vcc 0 q1_collector qc1_emitter q2_collector
+ qc2_emitter cas1_return cas2_return casr_return sense_return lna_core
xwiring q1_collector qc1_emitter q2_collector qc2_emitter cas1_return cas2_return casr_return
+ sense_return 0 core_wiring
xmatch_mid c1 b2 m_vb vcc 0 match_mid
xmatch_out c2 rf_out vcc 0 match_out
rload rf_out 0 50
xe_return e1 e2 erep 0 e_return
xmirror rep_c rep_s cal_en sense m_pbias vcc vddl 0 sense_mirror
vprobe_m rep_s rep_c dc 0 ac 0
iprobe_m 0 rep_c dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save all
* rsense's thermal network, which the kit leaves off and magic cannot write,
* is switched on in the loaded circuit, where rsense is found by its nets
listing e > listing.txt
shell tclsh $ROOT/scripts/rsense.tcl listing.txt xcore sense rsense.cmd
source rsense.cmd
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g

* middlebrook's voltage and current return ratios, combined into the return ratio t
let tv = -ac1.v(ota_out) / ac1.v(gref)
let ti = 1 / (-ac2.i(vprobe)) - 1
let t = (tv*ti - 1) / (tv + ti + 2)

* t is positive at low frequency for negative feedback
let loop_gain = t
wrdata refloop.dat loop_gain

let tmag = abs(t)
meas ac dc_gain_db find vdb(t) at=10
meas ac unity_hz when tmag=1 cross=last

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
alter @vprobe_m[acmag] = 1
ac dec 20 1 10g
alter @vprobe_m[acmag] = 0
alter @iprobe_m[acmag] = 1
ac dec 20 1 10g
let tv_m = -ac3.v(rep_c) / ac3.v(rep_s)
let ti_m = 1 / (-ac4.i(vprobe_m)) - 1
let t_m = (tv_m*ti_m - 1) / (tv_m + ti_m + 2)
let mirror_loop_gain = t_m
wrdata mirrorloop.dat mirror_loop_gain
let tmag_m = abs(t_m)
meas ac mirror_dc_gain_db find vdb(t_m) at=10
meas ac mirror_unity_hz when tmag_m=1 cross=last
.endc

.end
