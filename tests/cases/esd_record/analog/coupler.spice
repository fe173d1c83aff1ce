* two-section capacitively coupled ladder
.subckt coupler rf_in iso cpl thru vss
L1 rf_in a1 56p
L2 a1 thru 56p
L3 cpl b1 56p
L4 b1 iso 56p
C1 rf_in cpl 44f
C2 a1 b1 88f
C3 thru iso 44f
.ends coupler
