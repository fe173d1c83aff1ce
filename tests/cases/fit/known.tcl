# parameters of the model that generate.tcl simulates and fit.test recovers
set known_parameters {
    input_series_capacitance 100e-15
    input_conductance 12e-3
    input_capacitance 40e-15
    input_inductance 125e-12
    transconductance 0.5
    interstage_frequency 57e9
    interstage_quality 6
    output_series_capacitance 38e-15
    output_conductance 5e-3
    output_capacitance 55e-15
    output_inductance 60e-12
    flat_noise_resistance 40
    rising_noise_resistance 70
    noise_frequency 60.5e9
}
