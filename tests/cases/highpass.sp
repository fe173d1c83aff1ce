series 100 ff into 50 ohm, a high-pass of known transfer, behind a 1 nh shunt at the pad

Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Lshunt rf_in 0 1n
XA rf_in highpass
.subckt highpass in
C1 in b1 100f
R1 b1 0 50
.ends highpass

.control
set wr_singlescale
set wr_vecnames
ac dec 20 5meg 5g
wrdata esd.dat v(xa.b1) v(rf_in) v(source)
.endc
.end
