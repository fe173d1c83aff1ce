one-pole and two-pole loop gains of known phase margin

* one pole: 100 at dc, pole at 1 mhz
E1 one_in 0 unity 0 100
Rp1 one_in one 1k
Cp1 one 0 {1/(2*3.14159265358979*1k*1meg)}

* two poles: 100 at dc, poles at 1 khz and 100 khz
E2 two_a 0 unity 0 100
Rp2 two_a two_b 1k
Cp2 two_b 0 {1/(2*3.14159265358979*1k*1k)}
E3 two_c 0 two_b 0 1
Rp3 two_c two 1k
Cp3 two 0 {1/(2*3.14159265358979*1k*100k)}

Vunity unity 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 100meg
let loop_gain = v(one)
wrdata one_pole.dat loop_gain
let loop_gain = v(two)
wrdata two_pole.dat loop_gain
.endc
.end
