#!/usr/bin/env tclsh
# usage: tclsh benches/supply.tcl, from the project's root under signoff
#
# The supply crossing: the trim decided with both rails at the lowest
# release points that the reset allows (1.75 V and 0.95 V, each threshold
# less its 50 mV tolerance), then the same code run at the highest rails
# (2.1 V and 1.26 V). The search is the cal bench's search at dc, whose code
# the clocked trim matches within one step (row trim_agreement); the first
# stage's current is read at both supplies with cal_en low.

source [file join [file dirname [info script]] rf.tcl]

namespace eval supply {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable trim_rails {1.75 0.95}
    variable run_rails {2.1 1.26}
}

# the sum of the twelve Q1 units' collector currents, in mA
proc supply::ic1 {name} {
    set terms [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12} {
        format "@q.xa.xcore.xq1_%d.qnpn13g2\[ic\]" $unit
    }]
    list "let $name = 1e3 * ([join $terms { + }])" "echo \"$name = \$&$name\""
}

proc supply::deck {} {
    variable root
    variable trim_rails
    variable run_rails
    lassign $trim_rails vcc_trim vddl_trim
    lassign $run_rails vcc_run vddl_run
    join [list \
        "gurwave trim at the lowest release rails, run at the highest" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".include $root/spice/gurwave_analog.spice" \
        [rf::fixture] \
        "Rsource rf_in 0 50" "Rmixer rf_out 0 100" \
        ".control" \
        "alterparam vdd=$vcc_trim" "alterparam vddl=$vddl_trim" \
        [rf::search] {*}[ic1 ic1_trim_ma] \
        "alterparam vdd=$vcc_run" "alterparam vddl=$vddl_run" "reset" "op" \
        {*}[ic1 ic1_run_ma] \
        ".endc" ".end"] "\n"
}

proc supply::main {} {
    set post::folder [rf::setting SIGNOFF_DIR]
    set output [rf::simulate supply [deck]]
    measure::report code [rf::printed $output code]
    set trimmed [rf::printed $output ic1_trim_ma]
    set run [rf::printed $output ic1_run_ma]
    if {$trimmed <= 0} {
        error "the first stage draws no current after the trim: $trimmed mA"
    }
    measure::report ic1_trim_ma $trimmed
    measure::report ic1_run_ma $run
    measure::report supply_shift_pct [expr {100.0 * abs($run - $trimmed) / $trimmed}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main} message]} {
        puts stderr $message
        exit 1
    }
}
