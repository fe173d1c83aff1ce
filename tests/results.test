package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts results.tcl]

test margin-least {a minimum met and missed, both signs} -body {
    list [margin "at least 10" 12.5] [margin "at least 10" 8]
} -result {2.5 -2}

test margin-most {a maximum met and missed, both signs} -body {
    list [margin "at most -8" -13.8] [margin "at most 7.5" 8.82]
} -result {5.8 -1.32}

test margin-unmeasured {a row with no figure has no margin} -body {
    margin "at most 5" "not measured"
} -result {}

test margin-garbled {a limit of another form fails} -body {
    margin "within 5" 3
} -returnCodes error -match glob -result {limit 'within 5'*}

cleanupTests
