package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches rf.tcl]

proc case {name} {
    set channel [open [file join [file dirname [file normalize [info script]]] cases rf $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test voiding-error {an ngspice error line voids the run} -body {
    rf::voiding [case error.log]
} -result {Error: unknown subckt: xa.xcore lna_core_missing}

test voiding-fatal {an indented fatal line voids the run} -body {
    string trim [rf::voiding [case fatal.log]]
} -result {fatal error in model card of rsil}

test voiding-clean {a clean log, with a figure named errors_seen, does not} -body {
    rf::voiding [case clean.log]
} -result {}

test voiding-stop {a too small time step voids the run} -body {
    rf::voiding "trial 32\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-9}

test printed-missing {a figure that the run did not print fails} -body {
    rf::printed [case clean.log] q1_vce_v
} -returnCodes error -result {the run printed no q1_vce_v}

cleanupTests
