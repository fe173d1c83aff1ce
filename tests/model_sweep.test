package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases model_sweep]
source [file join [file dirname [file normalize [info script]]] .. scripts model_sweep.tcl]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test sweep-met {every row met gives met and the run's figures} -body {
    lassign [model_sweep::verdict tt 27 [case met.txt] 0] verdict figures rows
    list $verdict [dict get $figures code] [dict get $figures gain_delta_db] [dict get $figures nf_delta_db] $rows
} -result {met 38 0.037547 0.012276 {}}

test sweep-missed {a row not met gives missed, with the row} -body {
    lassign [model_sweep::verdict slow 85 [case missed.txt] 1] verdict figures rows
    list $verdict [string match "model_band_gain, missed*" $rows]
} -result {missed 1}

test sweep-other-temperature {figures printed for another temperature are not taken} -body {
    lindex [model_sweep::verdict tt 85 [case met.txt] 0] 0
} -result {did not run}

test sweep-crash {a run that printed no figure did not run, and says why} -body {
    lassign [model_sweep::verdict fast -40 [case crashed.txt] 1] verdict figures rows
    list $verdict [dict size $figures] [string match "*exited with 1" $rows]
} -result {{did not run} 0 1}

test sweep-response {s21, s11, s22 and noise figure of a run folder of known answer} -body {
    set rows [model_sweep::response [file join $cases run] 27]
    lmap row [list [lindex $rows 0] [lindex $rows 4]] {
        lmap value $row {format %.4f [expr {$value > 1e6 ? $value / 1e9 : $value}]}
    }
} -result {{50.0000 18.3443 -20.0000 -6.0206 2.6161} {60.5000 20.0000 -20.0000 -6.0206 3.0103}}

test sweep-response-missing {a run folder without the model's data fails} -body {
    model_sweep::response [file join $cases absent] 27
} -returnCodes error -match glob -result {missing data file *}

test sweep-read-missing {a run whose log is missing did not run} -body {
    set model_sweep::folder [file join [tcltest::configure -tmpdir] no_sweep]
    lindex [model_sweep::read_run tt 27] 0
} -result {did not run}

cleanupTests
