#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl [codes], from the project's root under signoff

source [file join [file dirname [info script]] rf.tcl]
source [file join [file dirname [info script]] .. scripts fit.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc model::card {parameters} {
    set lines [list ".model gurwave_amp_fit gurwave_amp"]
    dict for {name value} $parameters {
        lappend lines [format "+ %s=%.10g" $name $value]
    }
    join $lines "\n"
}

# the fitted model between the same 50 ohm ports as the transistors, 50 to
# 70 GHz in 0.5 GHz steps, which contains the band's points
proc model::deck {analysis parameters} {
    variable root
    set osdi [file join $root build model gurwave_amp.osdi]
    if {![file readable $osdi]} {
        error "missing $osdi (make model)"
    }
    switch -- $analysis {
        sparam {
            set elements {
Vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
}
            set commands {
sp lin 41 50g 70g
wrdata model_sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
}
        }
        noise {
            set elements {
.options sparse
Vsource source 0 dc 0 ac 1
Rsource source pad 50
Rload out 0 50
}
            set commands {
noise v(out) Vsource lin 41 50g 70g
setplot previous
wrdata model_noise.dat inoise_spectrum
}
        }
        default {
            error "no model analysis $analysis"
        }
    }
    join [list \
        "gurwave behavioural model, $analysis" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        "N1 pad out gurwave_amp_fit" \
        [card $parameters] $elements \
        ".control" "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames" $commands ".endc" ".end"] "\n"
}

proc model::s_db {table name} {
    lmap value [measure::complex_column $table $name] {measure::db20 [measure::cabs $value]}
}

proc model::noise_figures {table temperature} {
    lmap value [measure::column $table inoise_spectrum] {measure::noise_figure_db $value $temperature 50.0}
}

# the band's values of two runs, which must sample the same frequencies
proc model::paired {first_table first_values second_table second_values} {
    set low $post::band_low
    set high $post::band_high
    set first_frequencies [measure::in_band [measure::column $first_table frequency] [measure::column $first_table frequency] $low $high]
    set second_frequencies [measure::in_band [measure::column $second_table frequency] [measure::column $second_table frequency] $low $high]
    if {[llength $first_frequencies] != [llength $second_frequencies]} {
        error "[llength $first_frequencies] band points against [llength $second_frequencies]"
    }
    foreach a $first_frequencies b $second_frequencies {
        if {abs($a - $b) > 1e-6 * $a} {
            error "band points differ: $a against $b Hz"
        }
    }
    list \
        [measure::in_band [measure::column $first_table frequency] $first_values $low $high] \
        [measure::in_band [measure::column $second_table frequency] $second_values $low $high]
}

proc model::centre {table values} {
    lindex [measure::in_band [measure::column $table frequency] $values 60.5e9 60.5e9] 0
}

proc model::main {mode} {
    set post::folder [rf::setting SIGNOFF_DIR]
    set temperature [post::temperature]

    # transistors at the trimmed code
    set sparam_output [rf::simulate sparam [rf::deck sparam]]
    set noise_output [rf::simulate noise [rf::deck noise]]
    set code [rf::printed $sparam_output code]
    if {[rf::printed $noise_output code] != $code} {
        error "the sparam and noise runs trimmed to different codes"
    }
    measure::report code $code
    set parameters [agreement $temperature]
    if {$mode eq "codes"} {
        codes $code $parameters $temperature
    }
}

# fit the transistors' sparam.dat and noise.dat in the run folder, simulate
# the model and print both sides' figures
proc model::agreement {temperature} {
    set parameters [fit::parameters [file join $post::folder sparam.dat] [file join $post::folder noise.dat] $temperature]
    set channel [open [file join $post::folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel [format "%s = %.10g" $name $value]
    }
    close $channel
    rf::simulate model_sparam [deck sparam $parameters]
    rf::simulate model_noise [deck noise $parameters]

    # agreement
    set transistor [post::table sparam.dat]
    set model [post::table model_sparam.dat]
    set transistor_gain [s_db $transistor s_2_1]
    set model_gain [s_db $model s_2_1]
    set centre_transistor [centre $transistor $transistor_gain]
    set centre_model [centre $model $model_gain]
    lassign [paired $model $model_gain $transistor $transistor_gain] model_band transistor_band
    measure::report gain_db $centre_model
    measure::report transistor_gain_db $centre_transistor
    measure::report gain_delta_db [expr {abs($centre_model - $centre_transistor)}]
    measure::report gain_min_db [measure::worst min $model_band]
    measure::report transistor_gain_min_db [measure::worst min $transistor_band]

    foreach name {s_1_1 s_2_2} figure {s11_delta_db s22_delta_db} {
        lassign [paired $model [s_db $model $name] $transistor [s_db $transistor $name]] model_band transistor_band
        measure::report $figure [fit::largest_difference $model_band $transistor_band]
    }

    set transistor_noise [post::table noise.dat]
    set model_noise [post::table model_noise.dat]
    lassign [paired $model_noise [noise_figures $model_noise $temperature] $transistor_noise [noise_figures $transistor_noise $temperature]] model_band transistor_band
    measure::report nf_max_db [measure::worst max $model_band]
    measure::report transistor_nf_max_db [measure::worst max $transistor_band]
    measure::report nf_delta_db [fit::largest_difference $model_band $transistor_band]
    return $parameters
}

# the transistors' currents, s21 and noise at 60.5 GHz at every code with
# cal_en low, between 50 ohm ends, each echoed as "at_code CODE IC1 IC2
# S21_MAGNITUDE INOISE". one noise run a code gives all four, because the
# ratio of output to input noise is the transfer, and every analysis solves
# its own operating point
proc model::codes_deck {} {
    variable root
    set core xa.xcore
    set first [join [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12} {format "@q.$core.xq1_%d.qnpn13g2\[ic\]" $unit}] " + "]
    set second [join [lmap unit {1 2 3} {format "@q.$core.xq2_%d.qnpn13g2\[ic\]" $unit}] " + "]
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines {*}[rf::apply_code $code] "alterparam searching=0" "reset" \
            "noise v(rf_out) Vsource lin 2 60.5g 61g" "setplot previous" \
            "let ic1 = $first" "let ic2 = $second" \
            "let gain = 2 * onoise_spectrum\[0\] / inoise_spectrum\[0\]" "let input_noise = inoise_spectrum\[0\]" \
            "echo \"at_code $code \$&ic1 \$&ic2 \$&gain \$&input_noise\""
    }
    join [list \
        "gurwave first-stage current, gain and noise at every code" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".include $root/spice/gurwave_analog.spice" \
        [rf::fixture] \
        ".options sparse" "Vsource source 0 dc 0 ac 1" "Rsource source rf_in 50" "Rload rf_out 0 50" \
        ".control" {*}$lines ".endc" ".end"] "\n"
}

# the model at every code, its current gain scaled by the code's first-stage
# current against the trimmed code's; the noise stays as fitted at the
# trimmed code
proc model::codes {trimmed parameters temperature} {
    set output [rf::simulate codes [codes_deck]]
    set rows [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^at_code (\d+) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> code first second gain inoise]} {
            foreach value [list $first $second $gain $inoise] {
                if {![string is double -strict $value] || ![fit::finite $value]} {
                    error "code $code: '$value' is not a number"
                }
            }
            dict set rows $code [list $first $second $gain $inoise]
        }
    }
    if {[dict size $rows] != 64} {
        error "the codes run gave [dict size $rows] of 64 codes"
    }
    set reference [lindex [dict get $rows $trimmed] 0]
    if {$reference <= 0} {
        error "first-stage current $reference at the trimmed code"
    }

    set omega [expr {2.0 * $fit::pi * 60.5e9}]
    set input [lmap name {input_series_resistance input_series_inductance input_series_capacitance
        input_conductance input_capacitance input_inductance} {dict get $parameters $name}]
    set output [concat {0.0 0.0} [lmap name {output_series_capacitance output_conductance output_capacitance
        output_inductance} {dict get $parameters $name}]]
    set noise_figure [fit::noise_figure_db 60.5e9 [dict get $parameters flat_noise_resistance] [dict get $parameters rising_noise_resistance]]

    set channel [open [file join $post::folder model_codes.dat] w]
    puts $channel "code ic1_ma ic2_ma transistor_gain_db transistor_nf_db model_gain_db model_nf_db"
    set differences {}
    for {set code 0} {$code < 64} {incr code} {
        lassign [dict get $rows $code] first second gain inoise
        set scale [expr {$first / $reference}]
        set gain_parameters [list [expr {$scale * [dict get $parameters current_gain]}] \
            [dict get $parameters interstage_frequency] [dict get $parameters interstage_quality]]
        set model_gain [measure::db20 [measure::cabs [fit::transfer $omega $input $gain_parameters $output]]]
        set transistor_gain [measure::db20 $gain]
        lappend differences [expr {abs($model_gain - $transistor_gain)}]
        puts $channel [format "%d %.6g %.6g %.6g %.6g %.6g %.6g" $code [expr {1e3 * $first}] [expr {1e3 * $second}] \
            $transistor_gain [measure::noise_figure_db $inoise $temperature 50.0] $model_gain $noise_figure]
    }
    close $channel
    measure::report codes_gain_delta_max_db [measure::worst max $differences]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ne "codes")} {
        puts stderr "usage: tclsh benches/model.tcl \[codes\]"
        exit 2
    }
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
