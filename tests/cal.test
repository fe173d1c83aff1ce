package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches cal.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# the decks are read as text, so the simulated netlist and rsense's instance
# are only named
proc rf::netlist {} {
    variable rsense xrsense
    return cells_rsense_heated.spice
}

proc held_env {} {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_HOLD_VDD) 1.83
    set ::env(SIGNOFF_HOLD_VDDL) 1.10
}

proc clear_env {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_HOLD_VDD SIGNOFF_HOLD_VDDL} {
        unset -nocomplain ::env($name)
    }
}

test held-deck-rails {the held rails rise in 1 us to their levels, hold to 4 us and reach the corner's own at 4.5 us} -setup held_env -body {
    set deck [cal::transient_deck gear held]
    list [regexp -line {^Vcc vcc_s 0 pwl\(0 0 1u 1.83 4e-6 1.83 4.5e-6 \{vdd\}\)$} $deck] \
        [regexp -line {^Vdl vddl_s 0 pwl\(0 0 1u 1.10 4e-6 1.10 4.5e-6 \{vddl\}\)$} $deck] \
        [regexp -line {^tran 0.1n 5.2u 0 1n$} $deck]
} -cleanup clear_env -result {1 1 1}

test held-deck-clock {the held clock comes from a kit buffer on vddl, driven at the held level} -setup held_env -body {
    set deck [cal::transient_deck gear held]
    list [regexp -line {^Vclk clk_a 0 pulse\(0 1.10 10n 100p 100p 9.9n 20n\)$} $deck] \
        [regexp -line {^Xclk clk clk_a vddl 0 sg13g2_buf_4$} $deck] \
        [regexp -line {^\.include .*/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice$} $deck]
} -cleanup clear_env -result {1 1 1}

test held-deck-loads {each of the seven logic pins drives a kit inverter besides its 20 ff} -setup held_env -body {
    set deck [cal::transient_deck gear held]
    list [llength [regexp -all -inline -line {^Xload_\S+ \S+_load \S+ vddl 0 sg13g2_inv_1$} $deck]] \
        [llength [regexp -all -inline -line {^C\S+ \S+ 0 20f$} $deck]]
} -cleanup clear_env -result {7 7}

test ramp-deck {the ramp deck keeps its 100 ns ramps, 50 ohm clock and 3 us, with no kit cell} -setup held_env -body {
    set deck [cal::transient_deck gear ramp]
    list [regexp -line {^Vcc vcc_s 0 pwl\(0 0 100n \{vdd\}\)$} $deck] \
        [regexp -line {^Rclk clk_s clk 50$} $deck] \
        [regexp -line {^tran 0.1n 3u 0 1n$} $deck] \
        [regexp {sg13g2_} $deck]
} -cleanup clear_env -result {1 1 1 0}

test held-search {the held search sets both rails to the held levels before its first trial} -setup held_env -body {
    set deck [cal::search_deck held]
    set control [split [lindex [regexp -inline {\.control\n(.*)\.endc} $deck] 1] "\n"]
    list [lrange $control 0 1] [expr {[string first "alterparam vddl=1.10" $deck] < [string first "let trial" $deck]}]
} -cleanup clear_env -result {{{alterparam vdd=1.83} {alterparam vddl=1.10}} 1}

test held-missing-level {a held run without its logic-rail level fails} -setup {
    held_env
    unset ::env(SIGNOFF_HOLD_VDDL)
} -body {
    cal::transient_deck gear held
} -cleanup clear_env -returnCodes error -result {SIGNOFF_HOLD_VDDL is not set}

test unknown-mode {a mode other than ramp and held fails} -setup held_env -body {
    cal::drive slowramp
} -cleanup clear_env -returnCodes error -result {no cal mode slowramp}

# the typed trim edges have calib_done at 1.7 us; the late case stretches
# their times three times
test done-before-raise {calib_done at 1.7 us is before the rails rise} -body {
    format %.3g [cal::done_before_raise [measure::read_table [file join $cases cal_edges.dat]]]
} -result 1.7e-06

test done-after-raise {calib_done at 5.1 us, after the rails rise, fails} -body {
    set path [file join [temporaryDirectory] cal_edges_late.dat]
    set channel [open [file join $cases cal_edges.dat] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set out [open $path w]
    puts $out [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        puts $out [join [lreplace $words 0 0 [expr {3 * [lindex $words 0]}]] " "]
    }
    close $out
    cal::done_before_raise [measure::read_table $path]
} -cleanup {
    file delete [file join [temporaryDirectory] cal_edges_late.dat]
} -returnCodes error -match glob -result {calib_done rose at 5100* ns, not before the rails rise at 4000* ns}

cleanupTests
