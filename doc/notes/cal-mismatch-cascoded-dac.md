# Mismatch row after the DAC cascodes

## Failure

With the cascoded DAC and the two-stage reference OTA of the note on the supply crossing, bias_error_mismatch read 5.10% at tt (sample 10, 3.772 mA against 3.975 mA) and 5.67% at fast (sample 14, 3.674 mA against 3.894 mA), against 5%. Slow read 4.62% (sample 10). Each figure is from signoff sim of the cal bench at its corner with 20 samples. With bias_dac as drawn before, the same fast run read 4.80% at sample 14, the figure of the CI run.

## Cause

What was checked points to the clocked trim and to the samples' spread, not to the DAC:

- The static trim is the same in both designs. For each fast sample the DC search's code was held and Ic1 solved (the search deck of each sample with one operating point added). The two designs agree within 0.55% in 17 of 20 samples and within 1.21% in all, from -5.88 to +1.93% with the cascoded DAC and from -5.07 to +2.44% with the earlier one. The earlier design's own DC trim thus leaves fast sample 10 outside 5%.
- lna_core's draws do not move. Q1's and the replica's areas printed in the search deck of fast sample 14 are the same for both versions of bias_dac. The draws of the blocks listed after bias_dac do move, since bias_dac now holds more devices: half read 0.598587 V against 0.597892 V in the same sample.
- The clocked trim's code differs from the DC search's under mismatch in both designs, in 15 of 20 fast samples with the cascoded DAC and 12 of 20 before, by up to two codes either way. Which samples end outside 5% follows from that. Without mismatch the two codes agree at tt, slow and fast.

Not checked: why the clocked trim moves by up to two codes from the DC search under mismatch, and why the static spread is about three times the error budget's 0.62% sigma for the replica against Q1.

## Fix

None yet, so the cascoded DAC was not kept. The row had 0.2% of margin in the CI run, so a change to any block that moves the comparator's or the divider's draws can push a sample over it. These runs were made on the earlier drawing of lna_core.
