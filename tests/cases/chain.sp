whole-chain figures on a linear stand-in of known gain and power

* calib_done at 1 us, tone from 1.2 us, as the chain bench applies them
Vdone calib_done 0 pwl(0 0 0.999u 0 1.001u 1.2)
Vdl vddl_s 0 1.2
Rdl vddl_s 0 1.2k
Vcc vcc_s 0 2.0
Rcc vcc_s 0 200
Vvddl vddl 0 1.2

* 6.325 mv open circuit behind 50 ohm, into 50 ohm: gain of 4 to a 100 ohm load gives 9.03 db
Vtone tone 0 sin(0 6.325m 60.5g 1.2u)
Rsource tone rf_in 50
Rin rf_in 0 50
Eout rf_out 0 rf_in 0 4
Rmixer rf_out 0 100

Vgrid grid 0 pulse(0 1 1.2u 0.2p 0.2p 0.3p 1p)
Rgrid grid 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 1.2025u 0 1n
wrdata chain.dat v(calib_done) v(vddl) v(tone) v(rf_out) v(vcc_s) i(vcc) v(vddl_s) i(vdl)
.endc
.end
