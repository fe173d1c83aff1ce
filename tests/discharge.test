package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches discharge.tcl]

proc case_path {name} {
    file join [file dirname [file normalize [info script]]] cases esd_record analog $name
}

proc copy {analog secondary} {
    discharge::analog_copy [case_path $analog] [measure::read_text [case_path cells.spice]] $secondary
}

proc matching {text pattern} {
    lsearch -all -inline -glob [split $text "\n"] $pattern
}

test copy-probes {a redrawn coupler with its shorts on wire returns, found by its ports' names} -body {
    lassign [copy gurwave_analog.spice 0] text nets
    list [matching $text xcoupler*] [matching $text Vprobe_*] $nets
} -result {{{xcoupler probe_rf_in probe_iso probe_cpl probe_thru vss coupler}} {{Vprobe_rf_in rf_in probe_rf_in 0} {Vprobe_iso probe_iso iso 0} {Vprobe_cpl probe_cpl cpl 0} {Vprobe_thru probe_thru thru 0}} {pad rf_in base b1 emitter e1 iso iso}}

test copy-continuation {the instance's continuation line is taken out with it} -body {
    lassign [copy gurwave_analog.spice 0] text nets
    list [llength [matching $text "+ cpl thru*"]] [llength [matching $text ".include [case_path coupler.spice]"]]
} -result {0 1}

test copy-secondary {the diode pair goes on the net at lna_core's b1 port, inside gurwave_analog} -body {
    lassign [copy gurwave_analog.spice 1] text nets
    set lines [split $text "\n"]
    set ends [lsearch -exact $lines ".ends gurwave_analog"]
    list [lrange $lines [expr {$ends - 2}] $ends]
} -result {{{Xsecondary_vdd vcc b1 vss diodevdd_2kv} {Xsecondary_vss vcc b1 vss diodevss_2kv} {.ends gurwave_analog}}}

test copy-renamed-port {a coupler whose pad port is renamed fails and names its ports} -body {
    copy renamed_analog.spice 0
} -returnCodes error -result {the coupler has no port rf_in (ports pad, iso, cpl, thru, vss)}

test copy-missing {a missing analog netlist fails and names it} -body {
    copy no_such.spice 0
} -returnCodes error -match glob -result {missing file *no_such.spice}

cleanupTests
