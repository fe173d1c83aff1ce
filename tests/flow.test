package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases flow]
source [file join $here .. scripts flow.tcl]

proc case {name} {
    global cases
    flow::read_file [file join $cases $name]
}

# slack
test slacks-report {both slacks of a session's report} -body {
    flow::slacks [case slack.rpt]
} -result {max 8.7559 min 0.3830}

test slacks-order {min reported ahead of max} -body {
    flow::slacks "worst slack min -0.0420\nworst slack max 3.5\n"
} -result {min -0.0420 max 3.5}

test slacks-missing {a report without the hold slack fails} -body {
    flow::slacks "worst slack max 8.7559\n"
} -returnCodes error -result {no min slack}

test slacks-unconstrained {no path leaves no finite slack} -body {
    flow::slacks "worst slack max INF\nworst slack min INF\n"
} -returnCodes error -match glob -result {no finite max slack*}

test slacks-garbled {a stray line fails} -body {
    flow::slacks "worst slack max 8.7559\nError: STA-0001\nworst slack min 0.38\n"
} -returnCodes error -match glob -result {unread slack line*}

test slacks-twice {a repeated slack fails} -body {
    flow::slacks "worst slack max 1\nworst slack max 2\nworst slack min 0.1\n"
} -returnCodes error -result {two max slacks}

# power
test power-total {total of the json report in microwatts} -body {
    format %.2f [flow::power_uw [case power.json]]
} -result 65.30

test power-no-total {a report without a total fails} -body {
    flow::power_uw {{"Sequential": {"total": 4.65e-05}}}
} -returnCodes error -result {power report has no total}

test power-garbled {a cut report fails} -body {
    flow::power_uw [string range [case power.json] 0 200]
} -returnCodes error -match glob -result {unread power report*}

test power-zero {a zero total fails} -body {
    flow::power_uw {{"Total": {"total": 0.0}}}
} -returnCodes error -match glob -result {power total is*}

# router metrics
test metric-clean {final count of a clean route} -body {
    flow::metric [case route.json] detailedroute__route__drc_errors
} -result 0

test metric-final {final count, not the first iteration's} -body {
    flow::metric [case route_errors.json] detailedroute__route__drc_errors
} -result 3

test metric-missing {a missing key fails} -body {
    flow::metric [case route.json] detailedroute__route__drc_count
} -returnCodes error -result {no metric detailedroute__route__drc_count}

test metric-garbled {a cut file fails} -body {
    flow::metric [string range [case route.json] 0 100] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {unread metrics*}

# layout counts
test count-both {each count of the layout report} -body {
    set text [case layout.rpt]
    list [flow::count $text "antenna violations"] [flow::count $text "drc markers"]
} -result {2 5}

test count-missing {a missing count fails} -body {
    flow::count "antenna violations 0\n" "drc markers"
} -returnCodes error -result {no count of drc markers}

test count-garbled {a count that is not a number fails} -body {
    flow::count "drc markers many\n" "drc markers"
} -returnCodes error -match glob -result {count of drc markers is*}

# untimed paths
test timing-clean {router warnings in a clean session are no timing problem} -body {
    flow::timing_problems [case session.log] ""
} -result {}

test timing-unmatched {an sdc name that matches nothing} -body {
    flow::timing_problems "\[INFO ODB-0227\] LEF file\n\[WARNING STA-0366\] port 'cmp_in' not found.\n" ""
} -result {{[WARNING STA-0366] port 'cmp_in' not found.}}

test timing-check-setup {an input without a delay} -body {
    flow::timing_problems "" "Warning: There is 1 input port missing set_input_delay.\n  cmp\n"
} -result {{Warning: There is 1 input port missing set_input_delay.} cmp}

# worst of the corners
test worst-orders {lowest slack in either order} -body {
    list [flow::worst {0.383 0.101}] [flow::worst {0.101 0.383}] [flow::worst {-0.2 0.5}]
} -result {0.101 0.101 -0.2}

test worst-empty {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no values}

test read-missing {a missing report fails} -body {
    flow::read_file [file join $cases absent.rpt]
} -returnCodes error -match glob -result {missing report*}

cleanupTests
