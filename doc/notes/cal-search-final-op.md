# Final operating point of the DC search at -40 C

## Failure

With the regulated sense mirror, the DC search's last operating point (code found, cal_en low) failed at slow and at fast, both at -40 C: every gmin and source stepping failed and the run ended in Q1's first unit with 'timestep too small' (cal bench's search, slow and fast, -40 C). Each trial code before it converged. A first search deck had also left rf_out floating at DC, which made the matrix singular at every point.

## Cause

With cal_en low the output leg is off, and n2, between the off output device and the cascode, is held only by leakage. The Newton iterations wander on that node, and the HBTs' self-heating at -40 C does not survive the excursions. A change as small as the junction areas of the start-up device decided whether the final point converged.

## Fix

A 1 Mohm rhigh from n2 to sense defines n2 when the leg is off. During the search its current still ends in Rsense, so the sensed current is unchanged. The final point then converged at slow and fast at -40 C. The cal bench's search deck terminates rf_in and rf_out as the transient does.
