#!/usr/bin/env tclsh
# usage: tclsh scripts/model_sweep.tcl RECORD [--record-only]

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] records.tcl]

namespace eval model_sweep {
    variable configuration signoff/gurwave.toml
    variable corners {tt slow fast}
    variable temperatures {-40 27 85}
    variable frequencies {50e9 52.5e9 55e9 57e9 60.5e9 64e9 65e9 67.5e9 70e9}
    variable folder build/model_sweep
    variable agreement {code gain_db transistor_gain_db gain_delta_db gain_min_db nf_max_db nf_delta_db s11_delta_db s22_delta_db}
}

# figures of one run's printed output as a dict, with its verdict; a run that
# printed no figure did not run, and a row not met is a miss
proc model_sweep::verdict {corner temperature output failed} {
    set figures [dict create]
    set rows {}
    foreach line [split $output "\n"] {
        if {[regexp "^model $corner temp=(\\S+): (.*)$" $line -> printed text]
                && $printed == $temperature} {
            foreach item [split $text ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $item -> name value]} {
                    dict set figures $name $value
                }
            }
        } elseif {[string match "row *" $line]} {
            lappend rows [string range $line 4 end]
        }
    }
    set unmet [lsearch -all -inline -not -regexp $rows {, met[ :]}]
    if {![dict size $figures]} {
        return [list "did not run" $figures [lindex [split [string trim $output] "\n"] end]]
    }
    if {[llength $unmet]} {
        return [list missed $figures [join $unmet "; "]]
    }
    if {$failed} {
        return [list "did not run" $figures [lindex [split [string trim $output] "\n"] end]]
    }
    list met $figures ""
}

# s21, noise figure, s11 and s22 of the model at the sweep's frequencies,
# from a run folder's model_sparam.dat and model_noise.dat
proc model_sweep::response {run temperature} {
    variable frequencies
    set sparam [measure::read_table [file join $run model_sparam.dat]]
    set noise [measure::read_table [file join $run model_noise.dat]]
    set rows {}
    foreach frequency $frequencies {
        set row [list $frequency]
        foreach name {s_2_1 s_1_1 s_2_2} {
            set values [lmap value [measure::complex_column $sparam $name] {measure::db20 [measure::cabs $value]}]
            lappend row [lindex [measure::in_band [measure::column $sparam frequency] $values $frequency $frequency] 0]
        }
        set inoise [lindex [measure::in_band [measure::column $noise frequency] [measure::column $noise inoise_spectrum] $frequency $frequency] 0]
        lappend row [measure::noise_figure_db $inoise $temperature 50.0]
        lappend rows $row
    }
    return $rows
}

proc model_sweep::run_folder {corner temperature} {
    variable folder
    set runs [glob -nocomplain -types d [file join $folder $corner.$temperature spec model *]]
    if {[llength $runs] != 1} {
        error "[llength $runs] run folders for $corner at $temperature C"
    }
    lindex $runs 0
}

# one run at a time, so the sweep keeps to one core
proc model_sweep::simulate {corner temperature} {
    variable configuration
    variable folder
    set log [file join $folder $corner.$temperature.log]
    set failed [catch {exec signoff sim -j 1 --out [file join $folder $corner.$temperature] $configuration model \
        --corner $corner --at temp=$temperature > $log 2>@1}]
    set channel [open $log.status w]
    puts $channel $failed
    close $channel
}

proc model_sweep::read_run {corner temperature} {
    variable folder
    lassign [records::run_log [file join $folder $corner.$temperature.log]] output failed
    verdict $corner $temperature $output $failed
}

proc model_sweep::number {format value} {
    if {$value eq "" || ![string is double -strict $value]} {
        return "no figure"
    }
    format $format $value
}

proc model_sweep::main {record record_only} {
    variable corners
    variable temperatures
    variable folder
    variable agreement

    if {!$record_only} {
        file delete -force $folder
        file mkdir $folder
        foreach corner $corners {
            foreach temperature $temperatures {
                puts "model $corner $temperature C"
                simulate $corner $temperature
            }
        }
    }

    set summary {}
    set responses {}
    set misses 0
    foreach corner $corners {
        foreach temperature $temperatures {
            lassign [read_run $corner $temperature] verdict figures rows
            if {$verdict ne "met"} {
                incr misses
            }
            set cells [list $corner "$temperature C"]
            foreach name $agreement {
                set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
                lappend cells [number [expr {$name eq "code" ? "%.0f" : "%.2f"}] $value]
            }
            lappend cells [string trim "$verdict $rows"]
            lappend summary "| [join $cells { | }] |"

            lappend responses "" "### $corner, $temperature C" ""
            if {[catch {response [run_folder $corner $temperature] $temperature} rows]} {
                lappend responses "No response: $rows."
                continue
            }
            lappend responses "| Frequency (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) |" "|---|---|---|---|---|"
            foreach row $rows {
                lassign $row frequency s21 s11 s22 figure
                lappend responses [format "| %.1f | %.2f | %.2f | %.2f | %.2f |" [expr {$frequency / 1e9}] $s21 $s11 $s22 $figure]
            }
        }
    }

    set channel [open $record w]
    puts $channel "# Model sweep\n"
    puts $channel "Written by `make model-sweep` (tclsh scripts/model_sweep.tcl), a generated file. At each corner and temperature the model bench trims the transistors by its DC search, runs their S-parameters and noise at the trimmed code, fits the Verilog-A model to them and simulates the fitted model from 50 to 70 GHz. The agreement figures compare the model with the transistors over 57 to 64 GHz, and the responses below are the fitted model's alone. Outside the band the model is an extrapolation of the band's fit. A run that missed a row or did not run is listed as such.\n"
    set ended [records::ended $folder]
    if {$ended ne ""} {
        puts $channel "$ended\n"
    }
    puts $channel "## Agreement\n"
    puts $channel [records::table {Corner Temperature Code {Model S21 at 60.5 GHz (dB)} {Transistor S21 at 60.5 GHz (dB)} {S21 difference (dB)} {Lowest model S21 (dB)} {Highest model NF (dB)} {Largest NF difference (dB)} {Largest S11 difference (dB)} {Largest S22 difference (dB)} Verdict} $summary]
    puts $channel "\n$misses of [llength $summary] runs missed a row or did not run.\n"
    puts $channel "## Responses of the fitted model"
    puts $channel [join $responses "\n"]
    close $channel
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2 || ([llength $argv] == 2 && [lindex $argv 1] ne "--record-only")} {
        puts stderr "usage: tclsh scripts/model_sweep.tcl RECORD \[--record-only\]"
        exit 2
    }
    if {[catch {model_sweep::main [lindex $argv 0] [expr {[llength $argv] == 2}]} message]} {
        puts stderr $message
        exit 1
    }
    if {$message > 0} {
        puts stderr "$message runs missed a row or did not run"
        exit 1
    }
}
