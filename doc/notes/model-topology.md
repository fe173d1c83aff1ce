# Behavioural model topology

The Verilog-A model (model/gurwave_amp.va) is unilateral. Its input network is a series resistance, inductance and capacitance into a parallel tank at the base, and its output network is a parallel tank at the collector behind a series capacitance. The collector current follows the input current through a resonator normalised to 1 ohm at its peak, and the input-referred noise is a series source at the pad with a flat part and a part rising as frequency squared. scripts/fit.tcl fits each part in that order from the band's points of the transistors' sparam and noise runs. The three failures below set that form.

## Band shape of the gain

A transconductance with one pole could not follow the transistors. At tt and 27 C the transconductance needed behind the fitted networks falls from 526 mS at 57 GHz to 298 mS at 64 GHz, a ratio of 3.1 in power, while one pole gives at most (64/57)^2 = 1.26 over the band. The interstage resonator fits the shape within 0.23 dB at tt, slow and fast (a fit of its three parameters by least squares on the band's points).

## Input match

The first input network was a series capacitance into a tank, the same form as the output. It kept S21 within 0.05 dB and S22 within 0.2 dB, but `make model-sweep` at tt and -40 C missed the 3 dB S11 row (model.s11_delta_db 3.62 dB). S11 there falls to -32 dB near 57.5 GHz, where an error of 0.008 in the reflection is already 3 dB. Plain series RLC and parallel GLC inputs were worse, 1.9 to 7.7 dB over the five corner and temperature points tried. A series resistance and inductance ahead of the series capacitance brought every corner and temperature below 1 dB (0.92 dB worst, fast at 27 C).

The six input parameters are a fit, not the circuit's element values. The band fixes only the impedance's shape, and different corners settle in different places (a series resistance of 6 ohm at slow and 85 C, 40 to 50 ohm at tt and at fast and -40 C), so the values must not be compared across corners.

## Gain after the input network

With the six-parameter input, a gain driven by the base voltage missed by up to 0.54 dB at fast and 27 C. The base voltage then carried the shape of the fitted input tank, which has no counterpart in the circuit. The gain is now driven by the input current, whose magnitude follows only the input impedance, which stays near 50 ohm. Every corner and temperature is then within 0.05 dB at 60.5 GHz.

## Starts of the fit

A start of the six-parameter fit taken from the four-parameter fit stayed in a poor local minimum at fast and -40 C (2.97 dB in S11). The fit now starts from a grid over the series branch (resistance, inductance and capacitance), solves the tank for each grid point by linear least squares, and refines the three best. The gain's fit starts from a grid over the resonator's frequency and quality, so a gain with no resonance in or near the band, such as the one of the interstage inductor fault, still gives a model and a figure.
