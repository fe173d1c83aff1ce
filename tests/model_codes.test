package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases model_codes]
source [file join [file dirname [file normalize [info script]]] .. scripts model_codes.tcl]

# complete.dat is the model_codes bench's table of one tt run
test codes-rows {a complete table gives 64 rows in code order} -body {
    set rows [model_codes::rows [file join $cases complete.dat]]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows 63 0]
} -result {64 0 63}

test codes-trimmed {the trimmed code, and only it, is marked} -body {
    set text [model_codes::table [model_codes::rows [file join $cases complete.dat]] 38]
    list [llength [regexp -all -inline {trimmed} $text]] [string match "*| \\*\\*38 (trimmed)\\*\\* |*" $text]
} -result {1 1}

test codes-gap {a table with a code missing fails} -body {
    model_codes::rows [file join $cases gap.dat]
} -returnCodes error -match glob -result {*code 17 is missing or out of order}

test codes-garbled {a table with a value that is not a number fails} -body {
    model_codes::rows [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*'-nan' is not a number}

test codes-missing {a missing table fails} -body {
    model_codes::rows [file join $cases absent.dat]
} -returnCodes error -match glob -result {missing data file *}

test codes-printed {the trimmed code and the largest difference are read from the run's line} -body {
    model_codes::printed tt "model_codes tt: code=38, gain_db=24.674, gain_delta_db=0.028918, codes_gain_delta_max_db=0.70405\nNot a sign-off."
} -result {38 0.70405}

test codes-printed-crash {a run that printed no figures fails, and says why} -body {
    model_codes::printed tt "model_codes tt: the command of bench model_codes exited with 1: the codes run gave 0 of 64 codes"
} -returnCodes error -match glob -result {no figures: *exited with 1*}

cleanupTests
