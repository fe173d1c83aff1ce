# Flow passed with the comparator input untimed

## Failure

A copy of the project with the comparator port misspelt in flow/sar_trim.sdc (cmp_in for cmp) went through the flow bench with every row met: setup slack 8.74 ns, hold slack 0.101 ns and no violation. The path from cmp to the trim registers had no input delay, so neither the flow's repair nor the timing sessions saw it.

## Cause

OpenSTA only warns (STA-0366) when a name in an SDC matches nothing, and it times the remaining paths as usual. The worst slack is then taken over fewer paths and still reads as a number.

## Fix

Each timing session of benches/flow.tcl runs check_setup after the SDC and the SPEF are read. The bench stops when check_setup prints anything or when a session's log holds a timer warning or error. The misspelt copy now stops with "untimed paths at slow".
