# Reset held from time zero not seen in Icarus

## Failure

A first draft of the reset test declared rst_n low from time zero and kept the clock stopped. One nanosecond into the run all eight outputs of sar_trim (code, cal_en and calib_done) were still unknown, so the test counted 8 unknown bits on logic whose asynchronous reset is correct.

## Cause

An initialised variable changes no value at time zero, so Icarus raises no negative edge on rst_n and the always_ff block of sar_trim does not run until the first rising clock edge. In the chip this cannot leave the outputs unknown, because the clock runs while the reset is held and por holds rst_n low for at least 200 ns after the rails, so the first clock edge clears every register.

## Fix

The reset test starts rst_n unknown and drives it low at 5 ns with the clock stopped, so the reset is asserted by an edge as it is after power-up. sar_trim was not changed. The test still catches a reset that waits for the clock: a copy of sar_trim with a synchronous reset reads 8 unknown bits in the reset test (tests/logic.test, reset-synchronous).
