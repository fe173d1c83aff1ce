#!/usr/bin/env tclsh
# usage: tclsh scripts/esd_record.tcl RECORD [--record-only]

source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] esd.tcl]

namespace eval esd {
    variable configuration records/gurwave_esd.toml
    variable folder build/esd_record
    # bench, corner, temperature; typical first, then slow
    variable plan {
        hbm_off tt 27
        hbm_on tt 27
        cdm_off tt 27
        cdm_secondary tt 27
        hbm_off slow 85
        hbm_on slow 85
        cdm_off slow 85
        cdm_secondary slow 85
        noise slow 85
        noise_secondary slow 85
        hbm_off slow -40
        hbm_on slow -40
        cdm_off slow -40
        cdm_secondary slow -40
    }
    variable discharge_figures {
        tester_peak_a tester_peak_ns pad_peak_v pad_peak_ns base_bias_v base_rise_v base_fall_v
        vbe_bias_v vbe_rise_v vbe_rise_ns vbe_fall_v vbe_fall_ns iso_edge_v iso_edge_ns
        iso_near_peak_v iso_near_peak_ns rf_in_port_peak_a rf_in_port_peak_ns thru_port_peak_a
        thru_port_peak_ns cpl_port_peak_a cpl_port_peak_ns iso_port_peak_a iso_port_peak_ns
    }
}

proc esd::expected {bench} {
    variable discharge_figures
    switch -glob -- $bench {
        noise* {return {code nf_max_db}}
        *_on {return [concat code $discharge_figures]}
        default {return $discharge_figures}
    }
}

proc esd::command {bench corner temperature} {
    variable configuration
    list signoff sim $configuration $bench --corner $corner --samples 0 --at temp=$temperature
}

# the figures of one run's printed output, as {finished figures reason}; a run
# is finished only when it printed every figure its bench has, as a number
proc esd::run_figures {bench corner output failed} {
    set figures [dict create]
    set printed 0
    set missed 0
    set last [lindex [split [string trim $output] "\n"] end]
    foreach line [split $output "\n"] {
        if {[regexp "^$bench $corner temp=\[^:\]*: (.*)$" $line -> pairs]} {
            if {![regexp {^\w+=} $pairs]} {
                set last $pairs
                continue
            }
            set printed 1
            foreach pair [split $pairs ","] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    return [list 0 {} "unreadable figure '[string trim $pair]'"]
                }
                dict set figures $name $value
            }
        } elseif {[regexp {^row \S+, missed} $line]} {
            set missed 1
        }
    }
    if {!$printed} {
        return [list 0 {} $last]
    }
    foreach name [expected $bench] {
        if {![dict exists $figures $name]} {
            return [list 0 $figures "no $name"]
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $figures $name]]} {
            return [list 0 $figures "$name is [dict get $figures $name]"]
        }
    }
    # signoff sim exits 1 on a missed row too, as the noise row does at slow and 85 c
    if {$failed && !$missed} {
        return [list 0 $figures $last]
    }
    list 1 $figures ""
}

proc esd::log {bench corner temperature} {
    variable folder
    file join $folder $bench.$corner.$temperature.log
}

proc esd::read_run {bench corner temperature} {
    lassign [records::run_log [log $bench $corner $temperature]] output failed
    run_figures $bench $corner $output $failed
}

# two shell scripts, so that at most two simulations run at a time
proc esd::scripts {} {
    variable plan
    set scripts [list {} {}]
    set index 0
    foreach {bench corner temperature} $plan {
        set log [log $bench $corner $temperature]
        set line "[join [command $bench $corner $temperature]] > $log 2>&1; echo \$? > $log.status"
        lset scripts [expr {$index % 2}] [concat [lindex $scripts [expr {$index % 2}]] [list $line]]
        incr index
    }
    lmap lines $scripts {join $lines "\n"}
}

proc esd::volts {value} {
    if {abs($value) < 1e-9} {
        return "0 V"
    }
    if {abs($value) < 0.1} {
        return [format "%.3g mV" [expr {1e3 * $value}]]
    }
    format "%.3g V" $value
}

proc esd::amperes {value} {
    if {abs($value) < 0.1} {
        return [format "%.3g mA" [expr {1e3 * $value}]]
    }
    format "%.3g A" $value
}

proc esd::at {text time} {
    format "%s at %.3g ns" $text $time
}

proc esd::event {bench} {
    dict get {
        hbm_off {HBM 2 kV | down}
        hbm_on {HBM 2 kV | up}
        cdm_off {CDM-like 5 A | down}
        cdm_secondary {CDM-like 5 A, diode pair at b1 | down}
    } $bench
}

# the record's rows of one discharge run, voltages and currents
proc esd::discharge_rows {bench corner temperature run} {
    lassign $run finished figures reason
    set reason [string map {| /} $reason]
    set head "| [event $bench] | $corner | $temperature C"
    if {!$finished} {
        set blank "did not run ($reason)"
        return [list "$head | | $blank | | | | | | |" "$head | $blank | | | |"]
    }
    dict with figures {}
    set code [expr {[info exists code] ? $code : ""}]
    set voltages [list $code \
        [at [amperes $tester_peak_a] $tester_peak_ns] \
        [at [volts $pad_peak_v] $pad_peak_ns] \
        "[volts $base_bias_v], [volts $base_rise_v] / [volts $base_fall_v]" \
        "[volts $vbe_bias_v], [at [volts $vbe_rise_v] $vbe_rise_ns] / [at [volts $vbe_fall_v] $vbe_fall_ns]" \
        [at [volts $iso_edge_v] $iso_edge_ns] \
        [at [volts $iso_near_peak_v] $iso_near_peak_ns]]
    set currents {}
    foreach port {rf_in thru cpl iso} {
        lappend currents [at [amperes [set ${port}_port_peak_a]] [set ${port}_port_peak_ns]]
    }
    list "$head | [join $voltages { | }] |" "$head | [join $currents { | }] |"
}

proc esd::write_record {record runs} {
    variable plan
    variable folder
    set voltage_rows {}
    set current_rows {}
    set run_rows {}
    set unfinished 0
    foreach {bench corner temperature} $plan {
        set run [dict get $runs $bench,$corner,$temperature]
        lassign $run finished figures reason
        set reason [string map {| /} $reason]
        if {!$finished} {
            incr unfinished
        }
        lappend run_rows "| $bench | $corner | $temperature C | `[join [command $bench $corner $temperature]]` | [expr {$finished ? {finished} : "did not run: $reason"}] |"
        if {[string match noise* $bench]} continue
        lassign [discharge_rows $bench $corner $temperature $run] voltages currents
        lappend voltage_rows $voltages
        lappend current_rows $currents
    }

    # noise figure with and without the diode pair
    set noise_rows {}
    foreach bench {noise noise_secondary} label {{as drawn} {diode pair at b1}} {
        lassign [dict get $runs $bench,slow,85] finished figures reason
        set reason [string map {| /} $reason]
        if {$finished} {
            lappend noise_rows "| $label | slow | 85 C | [dict get $figures code] | [format %.3f [dict get $figures nf_max_db]] dB |"
        } else {
            lappend noise_rows "| $label | slow | 85 C | | did not run ($reason) |"
        }
    }
    lassign [dict get $runs noise,slow,85] plain_done plain
    lassign [dict get $runs noise_secondary,slow,85] diode_done diode
    set cost ""
    if {$plain_done && $diode_done} {
        set cost [format "The diode pair costs %.2f dB of noise figure at slow and 85 C. " [expr {[dict get $diode nf_max_db] - [dict get $plain nf_max_db]}]]
    }

    set channel [open $record w]
    puts $channel "# HBM and CDM record\n"
    puts $channel "Written by `make esd-record` (tclsh scripts/esd_record.tcl $record), a generated file. Each discharge into rf_in is a transient of the whole analog circuit, gurwave_analog on transistors with lna_core extracted from its drawing and the other blocks from their schematics, run by `signoff sim` on records/gurwave_esd.toml (benches/discharge.tcl). The HBM event is the 2 kV network of a human-body-model tester with its parasitics, run for 40 ns with a 10 ps step, with the rails down (every supply at 0 V through its source resistance) and up (at the trim code of the rf benches' DC search, cal_en low). The CDM-like event is a 5 A current pulse with a rising time constant of 170 ps, run for 3 ns with a 0.5 ps step with the rails down. The element values, their sources and what the record leaves out are given in the note on the ESD record (doc/notes/esd-record.md). No row judges these figures.\n"
    puts $channel "Currents are read through zero-volt probes at the coupler's ports in the bench's copy of the analog netlist, positive from the pad into line a and out of the coupler at every other port. Q1's Vbe is b1 less e1, so it holds the ballast's drop, and its rise and fall, like b1's, are taken from its value at the operating point. Each peak is the extreme of larger magnitude, with its sign. The isolated port is read over the first ns and over the span in which the tester's current is within 10% of its peak. A run that did not finish is listed as such.\n"
    set ended [records::ended $folder]
    if {$ended ne ""} {
        puts $channel "$ended\n"
    }
    puts $channel "## Voltages\n"
    puts $channel [records::table {Event Rails Corner Temperature Code {Tester current} {Pad, V(rf_in)} {b1: bias, rise / fall} {Q1 Vbe: bias, rise / fall} {iso, first ns} {iso, near the current's peak}} $voltage_rows]
    puts $channel "\n## Currents\n"
    puts $channel [records::table {Event Rails Corner Temperature {Line a at rf_in} {Through short} {Coupled short} {Line b at iso}} $current_rows]
    puts $channel "\n## Secondary protection\n"
    puts $channel "The CDM-like rows with the diode pair at b1 put the kit's diodevdd_2kv from b1 to vcc and diodevss_2kv from vss to b1, its smallest ESD cells (about 30 fF each at 0 V), on a copy of the analog netlist made by the bench, with match_in as drawn. The noise figure below is the highest from 57 to 64 GHz, from the noise bench and from the same bench on that copy (bench noise_secondary). ${cost}This is an estimate for a note, not a change of the product.\n"
    puts $channel [records::table {Netlist Corner Temperature Code {Noise figure}} $noise_rows]
    puts $channel "\n## Runs\n"
    puts $channel [records::table {Bench Corner Temperature Command Status} $run_rows]
    puts $channel "\n$unfinished of [llength $run_rows] runs did not finish."
    close $channel
    return $unfinished
}

proc esd::main {record options} {
    variable plan
    variable folder
    if {$options ni {{} --record-only}} {
        error "usage: tclsh scripts/esd_record.tcl RECORD \[--record-only\]"
    }

    # --record-only rewrites the record from the logs of the last run
    if {$options eq ""} {
        file delete -force $folder
        file mkdir $folder
        set pipes [lmap text [scripts] {open [list | sh -c $text 2>@1] r}]
        foreach pipe $pipes {
            read $pipe
            catch {close $pipe}
        }
    }
    set runs [dict create]
    foreach {bench corner temperature} $plan {
        set run [read_run $bench $corner $temperature]
        puts "$bench $corner $temperature C: [expr {[lindex $run 0] ? {finished} : "did not run: [lindex $run 2]"}]"
        dict set runs $bench,$corner,$temperature $run
    }
    write_record $record $runs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/esd_record.tcl RECORD \[--record-only\]"
        exit 2
    }
    if {[catch {esd::main [lindex $argv 0] [lindex $argv 1]} unfinished]} {
        puts stderr $unfinished
        exit 1
    }
    exit [expr {$unfinished > 0}]
}
