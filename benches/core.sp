lna_core between its passive networks, 50 ohm ports, first stage at the target current

.include $ROOT/spice/ind_q15.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_mid.spice
.include $ROOT/spice/match_out.spice
.include $ROOT/spice/e_return.spice
.include $ROOT/spice/wiring.spice

* a 10 gohm shunt at every node and the operating point by gmin stepping from
* the start, as in every deck of gurwave; without them the search's operating
* point at slow and 85 c fell through to a transient one that did not finish
.options rshunt=1e10 noopiter

* rail through 0.2 ohm
Vcc vcc_s 0 {vdd}
Rcc vcc_s vcc 0.2

* first-stage bias, set by the search below in place of the bias dac
Vvb vb 0 0.9

* sense held at half of vref
Vsense sense 0 0.6

* target current, half of vref over a copy of rsense driven at a hundredth of
* it, so that the copy stays at the run's temperature
Vtarget target_top 0 0.006
XRcopy target_top 0 0 rsil w=6.0e-6 l=128.2e-6 m=1 b=0 sw_et=1

* the sense mirror regulates the replica's collector near vcc - 0.35 v
Vrepc rep_c 0 {vdd - 0.35}

Vport1 iso 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

Xin iso b1 vb 0 match_in
Xmid c1 b2 vb vcc 0 match_mid
Xout c2 rf_out vcc 0 match_out
Xreturn e1 e2 erep 0 e_return
XDUT b1 e1 c1 b2 e2 c2 vb erep rep_c sense vcc 0 q1_collector qc1_emitter q2_collector qc2_emitter
+ cas1_return cas2_return casr_return sense_return lna_core
Xwiring q1_collector qc1_emitter q2_collector qc2_emitter cas1_return cas2_return casr_return
+ sense_return 0 core_wiring

.control
* rsense's thermal network, which the kit leaves off and magic cannot write,
* is switched on in the loaded circuit, where rsense is found by its nets
listing e > listing.txt
shell tclsh $ROOT/scripts/rsense.tcl listing.txt xdut sense rsense.cmd
source rsense.cmd
op
let target = -100 * i(vtarget)
set target = "$&target"

* bisection of vb against the summed collector current of the q1 units;
* each op starts a new plot, so the search keeps its state in variables
set low = 0.6
set high = 1.2
repeat 30
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vvb dc = $middle
  op
  let ic1 = @q.xdut.xq1_1.qnpn13g2[ic] + @q.xdut.xq1_2.qnpn13g2[ic] + @q.xdut.xq1_3.qnpn13g2[ic] + @q.xdut.xq1_4.qnpn13g2[ic] + @q.xdut.xq1_5.qnpn13g2[ic] + @q.xdut.xq1_6.qnpn13g2[ic] + @q.xdut.xq1_7.qnpn13g2[ic] + @q.xdut.xq1_8.qnpn13g2[ic] + @q.xdut.xq1_9.qnpn13g2[ic] + @q.xdut.xq1_10.qnpn13g2[ic] + @q.xdut.xq1_11.qnpn13g2[ic] + @q.xdut.xq1_12.qnpn13g2[ic]
  if ic1 > $target
    set high = $middle
  else
    set low = $middle
  end
end

let target_ma = $target * 1000
let ic1_ma = ic1 * 1000
echo "target_ma = $&target_ma"
echo "ic1_ma = $&ic1_ma"
echo "vb_v = $middle"

sp lin 57 57g 64g
let s21_db = db(s_2_1)
let s21_min_db = vecmin(s21_db)
echo "s21_min_db = $&s21_min_db"
.endc
.end
