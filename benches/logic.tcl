#!/usr/bin/env tclsh
# usage: tclsh benches/logic.tcl, from the project's root under signoff

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc logic::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc logic::compile {folder name top sources {overrides {}}} {
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.compile.log]
    file delete $image
    set options [lmap override $overrides {string cat -P $top. $override}]
    if {[catch {exec iverilog -g2012 -Wall -s $top {*}$options -o $image {*}$sources >& $log}]} {
        error "iverilog failed on $top, see $log"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

proc logic::run {image} {
    set log [file rootname $image].log
    if {[catch {exec vvp -n $image >& $log}]} {
        error "vvp failed on $image, see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return $output
}

# exactly one count under that name
proc logic::figure {output name} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)$" $output]
    set count [expr {[llength $values] / 2}]
    if {$count == 0} {
        error "the bench printed no $name"
    }
    if {$count > 1} {
        error "the bench printed $name $count times"
    }
    set value [string trim [lindex $values 1]]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is not a count: $value"
    }
    return [expr {$value}]
}

# the benches' own lines go to stderr, so that only the figures are judged
proc logic::relay {output names} {
    foreach line [split [string trim $output] "\n"] {
        if {![regexp {^(\S+) = } $line -> name] || $name ni $names} {
            puts stderr $line
        }
    }
}

proc logic::main {} {
    variable root
    set folder [folder]
    set rtl [file join $root rtl sar_trim.sv]

    set bench [compile $folder logic_bench sar_trim_tb [list $rtl \
        [file join $root benches trim_loop.sv] [file join $root benches sar_trim_tb.sv]]]
    set reset [compile $folder logic_reset sar_trim_reset_tb [list $rtl \
        [file join $root benches sar_trim_reset_tb.sv]]]

    set output [run $bench]
    relay $output failures
    set failures [figure $output failures]

    set output [run $reset]
    relay $output reset_unknowns
    set unknowns [figure $output reset_unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
