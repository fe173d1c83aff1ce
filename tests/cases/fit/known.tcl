# parameters of the model that generate.tcl simulates and fit.test recovers
set known_parameters {
    input_series_resistance 40
    input_series_inductance 46e-12
    input_series_capacitance 107e-15
    input_conductance 35e-3
    input_capacitance 360e-15
    input_inductance 17.3e-12
    current_gain 34
    interstage_frequency 57.5e9
    interstage_quality 5.6
    output_series_capacitance 38e-15
    output_conductance 4.9e-3
    output_capacitance 54e-15
    output_inductance 60.6e-12
    flat_noise_resistance 40
    rising_noise_resistance 70
    noise_frequency 60.5e9
}
