package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts crossings.tcl]

proc case {name} {
    set channel [open [file join [file dirname [file normalize [info script]]] cases crossings $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test verdict-met {every row met gives met, with each temperature's figures} -body {
    lassign [crossings::verdict supply tt [case supply_met.txt] 0] verdict figures rows
    list $verdict [llength [split $figures ";"]] [string match "supply_crossing, met *" $rows]
} -result {met 3 1}

test verdict-missed {a row that is not met gives missed} -body {
    lindex [crossings::verdict noise slow_cold [case noise_missed.txt] 0] 0
} -result missed

test verdict-passive-met {a row without a netlist source, printed as met:, is met} -body {
    lindex [crossings::verdict coupler slow_cold [case coupler_met.txt] 0] 0
} -result met

test verdict-missed-exit {a missed row makes signoff sim exit 1, and stays a miss} -body {
    lindex [crossings::verdict supply slow_devices_fast_passives [case supply_missed.txt] 1] 0
} -result missed

test verdict-crash {a run that exits non-zero did not run, and says why} -body {
    lassign [crossings::verdict cal slow_cold [case cal_crashed.txt] 1] verdict figures rows
    list $verdict $figures [string match "*exited with 1*" $rows]
} -result {{did not run} {} 1}

test verdict-silent {a run that exits zero but prints no figure did not run} -body {
    lindex [crossings::verdict por fast_hot_low "Not a sign-off." 0] 0
} -result {did not run}

test read-missing {a run whose log is missing did not run} -body {
    set crossings::folder [file join [tcltest::configure -tmpdir] no_crossings]
    lindex [crossings::read_run sparam slow_cold] 0
} -result {did not run}

test records-table {a record's table has its header, one rule a column and one line a row} -body {
    records::table {Bench {Corner name}} {{| a | b |} {| c | d |}}
} -result "| Bench | Corner name |\n|---|---|\n| a | b |\n| c | d |"

cleanupTests
