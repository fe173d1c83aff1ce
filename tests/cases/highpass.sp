series 100 ff into 50 ohm, a high-pass of known transfer

Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
XA rf_in highpass
.subckt highpass in
C1 in b1 100f
R1 b1 0 50
.ends highpass

.control
set wr_singlescale
set wr_vecnames
ac dec 20 5meg 5g
wrdata esd.dat v(xa.b1) v(rf_in)
.endc
.end
