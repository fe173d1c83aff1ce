package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts datasheet.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases datasheet]

# the configuration names its limits file by a path from the project's root
proc configuration {} {
    global cases
    set folder [makeDirectory datasheet]
    set channel [open [file join $cases config.toml] r]
    set text [string map [list LIMITS [file join $cases limits.toml]] [read $channel]]
    close $channel
    makeFile $text config.toml $folder
}

test rows-included {included rows come first, each with its limit} -body {
    lmap row [datasheet::rows [configuration]] {list [dict get $row name] [datasheet::limit $row]}
} -result {{s21 {at least 10}} {bias_error {at most 5}} {coupler_loss {at most 2.3}}}

test typical-room {the typical value is tt at 27 C where the row has it} -body {
    datasheet::typical [dict get [datasheet::values $cases] s21]
} -result 19.5

test typical-named {a row without 27 C names the tt point that it gives} -body {
    datasheet::typical [dict get [datasheet::values $cases] bias_error]
} -result {0.46 (tt temp=-40)}

test figures-markdown {every row gets its worst figure, margin and status} -body {
    set lines [split [datasheet::figures [configuration] $cases "the test run" markdown] "\n"]
    list [llength $lines] [lindex $lines 4] [lindex $lines end]
} -result {7 {| s21 | lowest S21 over 57 to 64 GHz, transistors (bench sparam) | at least 10 dB | 19.5 dB | 14.5 dB | slow temp=85 | 4.5 dB | extracted layout of lna_core, other blocks schematic | met on the schematic |} {| coupler_loss | stretch: coupler insertion loss at 60.5 GHz (bench coupler) | at most 2.3 dB | 1.95 dB | 2.06 dB | slow | 0.24 dB | schematic | stretch, met |}}

test figures-missing {a spec folder without the run's table fails} -body {
    datasheet::figures [configuration] [makeDirectory empty_spec] "the test run" rst
} -returnCodes error -match glob -result {missing *table.md}

test values-garbled {a values file of other columns fails} -body {
    set folder [makeDirectory garbled_spec]
    makeFile "name,value\ns21,3" values.csv $folder
    datasheet::values $folder
} -returnCodes error -match glob -result {values.csv has the columns*}

test values-quoted-where {a quoted where that holds a comma stays one field, in either place of the file} -body {
    set folder [makeDirectory quoted_values]
    makeFile "row,where,value,unit,netlist\nspread,\"slow temp=85, 3sigma of 30 samples\",1.8585,V,schematic\nspread,slow temp=27,1.7,V,schematic" values.csv $folder
    dict get [datasheet::values $folder] spread
} -result {{{slow temp=85, 3sigma of 30 samples} 1.8585 schematic} {{slow temp=27} 1.7 schematic}}

test values-unclosed-quote {a line with an unclosed quote fails} -body {
    set folder [makeDirectory unclosed_values]
    makeFile "row,where,value,unit,netlist\nspread,\"slow temp=85, 1.8585,V,schematic" values.csv $folder
    datasheet::values $folder
} -returnCodes error -match glob -result {unread csv line*}

test values-short-line {a line of four fields fails} -body {
    set folder [makeDirectory short_values]
    makeFile "row,where,value,unit,netlist\ns21,tt,3,dB" values.csv $folder
    datasheet::values $folder
} -returnCodes error -match glob -result {values.csv line of 4 fields*}

cleanupTests
