.subckt coupler pad iso cpl thru vss
L1 pad thru 56p
L2 cpl iso 56p
.ends coupler
