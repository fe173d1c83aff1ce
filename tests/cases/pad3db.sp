matched half-power (3.01 db) resistive t pad in 50 ohm

* half power: series arms 8.5786 ohm, shunt arm 141.421 ohm
R1 in mid 8.5786
R2 mid out 8.5786
R3 mid 0 141.421

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 15 57g 64g
wrdata sparam_band.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
