coupler alone in 50 ohm, through and coupled ports shorted, pad load included

XCpad rf_in 0 cparasitic C=15f
Xcoupler rf_in iso 0 0 0 coupler
.include $ROOT/spice/ind_q15.spice
.include $ROOT/spice/coupler.spice

Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 iso 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp dec 20 5meg 5g
wrdata coupler_low.dat s_2_1
sp lin 15 57g 64g
wrdata coupler_band.dat s_2_1
.endc
.end
