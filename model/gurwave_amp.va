`include "constants.vams"
`include "disciplines.vams"

module gurwave_amp(pad, out);
    inout pad, out;
    electrical pad, out;
    electrical entry, series, base, interstage, collector;
    branch (entry, series) input_series;
    branch (base) input_shunt;
    branch (interstage) interstage_shunt;
    branch (collector) output_shunt;

    // input network: series resistance, inductance and capacitance into a
    // parallel tank at the base
    parameter real input_series_resistance = 40 from [0:inf);
    parameter real input_series_inductance = 45e-12 from [0:inf);
    parameter real input_series_capacitance = 110e-15 from (0:inf);
    parameter real input_conductance = 35e-3 from [0:inf);
    parameter real input_capacitance = 360e-15 from [0:inf);
    parameter real input_inductance = 17e-12 from (0:inf);

    // current gain at the interstage resonance and the resonance's shape
    parameter real current_gain = 20 from [0:inf);
    parameter real interstage_frequency = 57e9 from (0:inf);
    parameter real interstage_quality = 6 from (0:inf);

    // output network: parallel tank at the collector, series capacitance to the output
    parameter real output_series_capacitance = 38e-15 from (0:inf);
    parameter real output_conductance = 5e-3 from [0:inf);
    parameter real output_capacitance = 54e-15 from [0:inf);
    parameter real output_inductance = 60e-12 from (0:inf);

    // input-referred noise as noise resistances against 290 K
    parameter real flat_noise_resistance = 40 from [0:inf);
    parameter real rising_noise_resistance = 10 from [0:inf);
    parameter real noise_frequency = 60.5e9 from (0:inf);

    real interstage_capacitance, interstage_inductance;

    analog begin
        interstage_capacitance = interstage_quality / (`M_TWO_PI * interstage_frequency);
        interstage_inductance = 1 / (`M_TWO_PI * interstage_frequency * interstage_quality);

        // series noise source at the pad
        // the reference is 290 K rather than the run's temperature, so the noise
        // figure in 50 ohm is 1 + resistance / 50 at any temperature. flicker_noise
        // with exponent -2 gives the part that rises as frequency squared
        V(pad, entry) <+ white_noise(4 * `P_K * 290 * flat_noise_resistance, "flat");
        V(pad, entry) <+ flicker_noise(4 * `P_K * 290 * rising_noise_resistance
            / (noise_frequency * noise_frequency), -2, "rising");

        // input network
        V(input_series) <+ input_series_resistance * I(input_series) + input_series_inductance * ddt(I(input_series));
        I(series, base) <+ ddt(input_series_capacitance * V(series, base));
        I(base) <+ input_conductance * V(base) + ddt(input_capacitance * V(base));
        V(input_shunt) <+ input_inductance * ddt(I(input_shunt));

        // interstage resonator
        // it is driven by the input current into a tank of 1 ohm at its peak,
        // so there its voltage in volts is the input current in amperes. the
        // gain follows the input current rather than the base voltage so
        // that the input tank shapes only the match
        I(interstage) <+ V(interstage) - I(input_series) + ddt(interstage_capacitance * V(interstage));
        V(interstage_shunt) <+ interstage_inductance * ddt(I(interstage_shunt));

        // output stage and network
        I(collector) <+ current_gain * V(interstage);
        I(collector) <+ output_conductance * V(collector) + ddt(output_capacitance * V(collector));
        V(output_shunt) <+ output_inductance * ddt(I(output_shunt));
        I(collector, out) <+ ddt(output_series_capacitance * V(collector, out));
    end
endmodule
