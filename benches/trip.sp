trip point of the clocked comparator, sense ramped slowly through half

* logic rail and vref, each behind its source resistance
Vdl vddl_s 0 {vddl}
Rdl vddl_s vddl 0.2
Vref vref_s 0 1.2
Rref vref_s vref 10

* 50 mhz clock, vddl swing, 100 ps edges, 50 ohm source
Vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* sense behind a copy of rsense, 6 mv either side of half at 0.1 mv a cycle
Vramp ramp 0 pwl(0 0.5925 300n 0.5925 2.7u 0.6045 5.1u 0.5925)
XRsense ramp sense 0 rsil w=6e-6 l=128.2e-6 m=1 b=0 sw_et=1

Xdivider vref half 0 0 vref_divider
Xclock clk done clk_int clk_cmp vddl 0 clock_buffer
Xcomparator sense half clk_cmp cmp vddl 0 comparator
Ccmp cmp 0 5f

* decision threshold at half the logic rail
Rmid1 vddl mid 100k
Rmid2 mid 0 100k

.options method=gear reltol=1e-4
.save v(ramp) v(half) v(cmp) v(mid)
* nets of the sg13_lv devices, for the stress figure
.save v(sense) v(clk_cmp) v(vddl) v(clk) v(done) v(clk_int)
+ v(xcomparator.inp_f) v(xcomparator.tail) v(xcomparator.x1) v(xcomparator.x2)
+ v(xcomparator.outp) v(xcomparator.outn) v(xcomparator.set) v(xcomparator.clear)
+ v(xcomparator.outb)
+ v(xclock.mid) v(xclock.nor_p)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5.5u
meas tran half_v avg v(half) from=300n to=5.1u
meas tran rising_at when v(cmp)=v(mid) cross=1 td=400n
meas tran falling_at when v(cmp)=v(mid) cross=1 td=2.8u
meas tran rising_v find v(ramp) at=rising_at
meas tran falling_v find v(ramp) at=falling_at
let rising_mv = 1000*(rising_v - half_v)
let falling_mv = 1000*(falling_v - half_v)
let offset_max_mv = abs(rising_mv)
if abs(falling_mv) > offset_max_mv
  let offset_max_mv = abs(falling_mv)
end
print rising_mv falling_mv offset_max_mv
meas tran cmp_clock_after_done_v max v(clk_cmp) from=5.23u to=5.5u
meas tran logic_clock_after_done_v max v(clk_int) from=5.23u to=5.5u
wrdata stress.dat v(sense) v(half) v(clk_cmp) v(cmp) v(vddl) v(clk) v(done) v(clk_int) v(xcomparator.inp_f) v(xcomparator.tail) v(xcomparator.x1) v(xcomparator.x2) v(xcomparator.outp) v(xcomparator.outn) v(xcomparator.set) v(xcomparator.clear) v(xcomparator.outb) v(xclock.mid) v(xclock.nor_p)
.endc
.end
