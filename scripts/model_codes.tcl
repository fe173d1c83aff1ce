#!/usr/bin/env tclsh
# usage: tclsh scripts/model_codes.tcl RECORD [--record-only]

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] records.tcl]

namespace eval model_codes {
    variable configuration signoff/gurwave.toml
    variable corners {tt 27 slow -40 fast 85}
    variable folder build/model_codes
    variable columns {code ic1_ma ic2_ma transistor_gain_db transistor_nf_db model_gain_db model_nf_db}
}

# the trimmed code and the codes_gain_delta_max_db figure of one run's
# output, or the reason it has none
proc model_codes::printed {corner output} {
    foreach line [split $output "\n"] {
        if {[regexp "^model_codes $corner: (.*)$" $line -> text]
                && [regexp {(?:^|, )code=(\d+)(?:,|$)} $text -> code]
                && [regexp {codes_gain_delta_max_db=(\S+?)(?:,|$)} $text -> delta]} {
            return [list $code $delta]
        }
    }
    error "no figures: [lindex [split [string trim $output] "\n"] end]"
}

# the 64 rows of a run folder's model_codes.dat, code by code
proc model_codes::rows {path} {
    variable columns
    if {![file readable $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        error "$path: columns are not $columns"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "$path: '$line' has [llength $values] values"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "$path: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    set codes [lmap row $rows {lindex $row 0}]
    for {set code 0} {$code < 64} {incr code} {
        if {[lindex $codes $code] != $code} {
            error "$path: code $code is missing or out of order"
        }
    }
    if {[llength $rows] != 64} {
        error "$path: [llength $rows] rows for 64 codes"
    }
    return $rows
}

proc model_codes::table {rows trimmed} {
    set lines [list "| Code | Ic1 (mA) | Ic2 (mA) | Transistor S21 (dB) | Model S21 (dB) | Transistor NF (dB) | Model NF (dB) |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row code first second transistor_gain transistor_nf model_gain model_nf
        set label [expr {$code == $trimmed ? "**$code (trimmed)**" : $code}]
        lappend lines [format "| %s | %.3f | %.3f | %.2f | %.2f | %.2f | %.2f |" $label $first $second $transistor_gain $model_gain $transistor_nf $model_nf]
    }
    join $lines "\n"
}

proc model_codes::main {record record_only} {
    variable configuration
    variable corners
    variable folder

    if {!$record_only} {
        file delete -force $folder
        file mkdir $folder
        foreach {corner temperature} $corners {
            puts "model_codes $corner"
            set log [file join $folder $corner.log]
            catch {exec signoff sim -j 1 --out [file join $folder $corner] $configuration model_codes --corner $corner > $log 2>@1}
        }
    }

    set sections {}
    set failures 0
    foreach {corner temperature} $corners {
        lappend sections "" "## $corner, $temperature C" ""
        set log [file join $folder $corner.log]
        set output "no output: $log is missing"
        if {[file exists $log]} {
            set channel [open $log r]
            set output [read $channel]
            close $channel
        }
        set runs [glob -nocomplain -types d [file join $folder $corner spec model_codes *]]
        if {[catch {
            lassign [printed $corner $output] trimmed delta
            if {[llength $runs] != 1} {
                error "[llength $runs] run folders"
            }
            set rows [rows [file join [lindex $runs 0] model_codes.dat]]
        } message]} {
            incr failures
            lappend sections "The run did not give a table: $message."
            continue
        }
        lappend sections "The trimmed code is $trimmed. The model's S21 differs from the transistors' by at most [format %.2f $delta] dB over the 64 codes." ""
        lappend sections [table $rows $trimmed]
    }

    set channel [open $record w]
    puts $channel "# Model over the trim codes\n"
    puts $channel "Written by `make model-codes` (tclsh scripts/model_codes.tcl), a generated file. At each corner, at its own temperature, the model_codes bench fits the Verilog-A model at the trimmed code as the model bench does. It then sets every code in turn with cal_en low and runs the transistors' noise analysis at 60.5 GHz, which gives the first-stage current (Ic1, the sum of Q1's units), the second stage's (Ic2), S21 as the ratio of output to input noise, and the noise figure. The model's S21 at each code is the fitted model's with its current gain scaled by that code's Ic1 against the trimmed code's, computed from the model's equations in scripts/fit.tcl. The model's noise is fitted at the trimmed code only and does not follow the code. Note that Q2 is biased from vb as well, so Ic2 moves with the code too, which the scaling leaves out.\n"
    set ended [records::ended $folder]
    if {$ended ne ""} {
        puts $channel $ended
    }
    puts $channel [join $sections "\n"]
    close $channel
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2 || ([llength $argv] == 2 && [lindex $argv 1] ne "--record-only")} {
        puts stderr "usage: tclsh scripts/model_codes.tcl RECORD \[--record-only\]"
        exit 2
    }
    if {[catch {model_codes::main [lindex $argv 0] [expr {[llength $argv] == 2}]} message]} {
        puts stderr $message
        exit 1
    }
    if {$message > 0} {
        puts stderr "$message corners gave no table"
        exit 1
    }
}
