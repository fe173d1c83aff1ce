# Rollett factor below one at the fast corner and -40 C

The first tuned design had 23 dB of S21 at tt, and at ff, bcs and hbt_bcs at -40 C, with 4.4 mA in each stage, S21 rose to 33 dB. K fell to -0.2 near 52 GHz, and the output stayed almost unloaded (S22 near -2 dB), so the feedback through the cascodes was enough to make the pair potentially unstable.

An 800 ohm rsil across the output collector load lowers the output Q. K is now 3.2 or more at that corner and 9.6 at tt, at a cost of about 0.3 dB of S21. The damping resistor is 0.5 um wide, because a 2 um wide rsil of the same value added about 40 fF at c2 and detuned the output. A 1 mA current step into b1 at that corner rings down by more than 80 dB within 3 ns.
