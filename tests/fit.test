package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases fit]
source [file join $here .. scripts fit.tcl]
source [file join $cases known.tcl]

set scratch [makeDirectory fit_runs]

proc relative_error {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# sparam.dat and noise.dat are ngspice runs of the verilog-a model with the
# parameters of known.tcl, written by generate.tcl
set fitted [fit::parameters [file join $cases sparam.dat] [file join $cases noise.dat] 27]

# networks and gain come back within 0.1%
foreach name {input_series_resistance input_series_inductance input_series_capacitance
        input_conductance input_capacitance input_inductance
        current_gain interstage_frequency interstage_quality
        output_series_capacitance output_conductance output_capacitance output_inductance} {
    test fit-known-$name "$name of a known model within 0.1%" -body {
        set error [relative_error [dict get $fitted $name] [dict get $known_parameters $name]]
        expr {$error < 1e-3 ? "ok" : "off by [expr {100 * $error}]%"}
    } -result ok
}

# the 50 ohm load's own noise, referred back through the gain, is in the data
# but in no parameter, so the noise resistances come back within 1 ohm
foreach name {flat_noise_resistance rising_noise_resistance} {
    test fit-known-$name "$name of a known model within 1 ohm" -body {
        set error [expr {abs([dict get $fitted $name] - [dict get $known_parameters $name])}]
        expr {$error < 1.0 ? "ok" : "off by $error ohm"}
    } -result ok
}

test fit-transfer-equations "the fit's s21 equation gives the simulated model's s21 within 0.01 dB" -body {
    set table [measure::read_table [file join $cases sparam.dat]]
    set input [lmap name {input_series_resistance input_series_inductance input_series_capacitance
        input_conductance input_capacitance input_inductance} {dict get $known_parameters $name}]
    set gain [lmap name {current_gain interstage_frequency interstage_quality} {dict get $known_parameters $name}]
    set output [concat {0.0 0.0} [lmap name {output_series_capacitance output_conductance output_capacitance
        output_inductance} {dict get $known_parameters $name}]]
    set worst 0.0
    foreach frequency [measure::column $table frequency] s21 [measure::complex_column $table s_2_1] {
        if {$frequency < 50e9 || $frequency > 70e9} continue
        set equation [fit::transfer [expr {2 * $fit::pi * $frequency}] $input $gain $output]
        set worst [expr {max($worst, abs([measure::db20 [measure::cabs $equation]] - [measure::db20 [measure::cabs $s21]]))}]
    }
    expr {$worst < 0.01}
} -result 1

test fit-noise-flat "a flat noise figure gives no rising part" -body {
    set frequencies {57e9 58e9 59e9 60e9 61e9 62e9 63e9 64e9}
    set figures [lmap frequency $frequencies {fit::noise_figure_db $frequency 30.0 0.0}]
    lassign [fit::noise $frequencies $figures] flat rising
    list [format %.6f $flat] [format %.6f $rising]
} -result {30.000000 0.000000}

test fit-noise-rising "a noise figure of known flat and rising parts" -body {
    set frequencies {57e9 58e9 59e9 60e9 61e9 62e9 63e9 64e9}
    set figures [lmap frequency $frequencies {fit::noise_figure_db $frequency 20.0 60.0}]
    lassign [fit::noise $frequencies $figures] flat rising
    list [format %.6f $flat] [format %.6f $rising]
} -result {20.000000 60.000000}

test fit-noise-falling "a noise figure that falls across the band keeps the rising part at zero" -body {
    set frequencies {57e9 58e9 59e9 60e9 61e9 62e9 63e9 64e9}
    set figures {6.0 5.9 5.8 5.7 5.6 5.5 5.4 5.3}
    lassign [fit::noise $frequencies $figures] flat rising
    set mean 0.0
    foreach figure $figures {
        set mean [expr {$mean + 50.0 * (10.0 ** ($figure / 10.0) - 1.0) / [llength $figures]}]
    }
    list [expr {abs($flat - $mean) < 1e-9}] $rising
} -result {1 0.0}

test fit-difference-worst-last "largest difference found at the end of the band" -body {
    fit::largest_difference {1.0 2.0 3.0} {1.1 2.0 2.5}
} -result 0.5

test fit-difference-worst-first "largest difference found at the start of the band" -body {
    fit::largest_difference {3.0 2.0 1.0} {2.5 2.0 1.1}
} -result 0.5

test fit-difference-sign "a model below the transistors counts like one above" -body {
    fit::largest_difference {1.0 2.0} {1.5 2.25}
} -result 0.5

test fit-difference-lengths "lists of different lengths are refused" -body {
    fit::largest_difference {1.0 2.0} {1.0}
} -returnCodes error -result {2 values against 1}

test fit-garbled-sparam "a sparam file with a cut line fails" -body {
    fit::parameters [file join $cases garbled_sparam.dat] [file join $cases noise.dat] 27
} -returnCodes error -match glob -result {*values for 9 columns}

test fit-garbled-noise "a noise file with a word for a number fails" -body {
    fit::parameters [file join $cases sparam.dat] [file join $cases garbled_noise.dat] 27
} -returnCodes error -match glob -result {*is not a number}

test fit-missing-sparam "a missing sparam file fails" -body {
    fit::parameters [file join $scratch absent_sparam.dat] [file join $cases noise.dat] 27
} -returnCodes error -match glob -result {missing data file *}

test fit-missing-noise "a missing noise file fails" -body {
    fit::parameters [file join $cases sparam.dat] [file join $scratch absent_noise.dat] 27
} -returnCodes error -match glob -result {missing data file *}

test fit-not-finite "a nan in the band fails" -body {
    set path [file join $scratch nan_noise.dat]
    set channel [open [file join $cases noise.dat] r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    lset lines 5 " 5.9000000000e+10  nan"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    fit::parameters [file join $cases sparam.dat] $path 27
} -returnCodes error -match glob -result {*not finite}

test fit-command-fails "the command exits non-zero on a missing file" -body {
    list [catch {exec tclsh [file join $here .. scripts fit.tcl] [file join $scratch absent.dat] [file join $cases noise.dat] 27} message] \
        [string match {*missing data file*} $message]
} -result {1 1}

cleanupTests
