test deck
Vdd vdd 0 1.2
Xcomparator in out vdd 0 comparator
Xclock out late vdd 0 clock_buffer
XRsense in 0 0 rsil w=1u l=1u m=1 b=0
.control
Xignored a b c d comparator
tran 1n 2n
.endc
.end
