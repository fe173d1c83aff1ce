* a redrawn coupler with each short on its own return

.include renamed_coupler.spice

.subckt wire a b l=1p r=1m
L1 a mid {l}
R1 mid b {r}
.ends wire

.subckt gurwave_analog rf_in rf_out vcc vss
XCpad rf_in vss cparasitic C=15f
* two sections, the shorts on separate returns
Xcoupler rf_in iso
+ cpl thru vss coupler
Xcpl_return cpl vss wire l=20p r=0.1
Xthru_return thru vss wire l=20p r=0.1
Xmatch iso b1 vss match_in
Xcore b1 e1 c1 vcc vss lna_core
.ends gurwave_analog
