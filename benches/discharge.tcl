#!/usr/bin/env tclsh
# usage: tclsh benches/discharge.tcl hbm|cdm off|on ?secondary?, or noise secondary,
# from the project's root under signoff

source [file join [file dirname [info script]] rf.tcl]
source [file join [file dirname [info script]] .. scripts esd.tcl]

namespace eval discharge {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the coupler's ports that get a current probe, and the direction each is read in
    variable probes {rf_in in iso out cpl out thru out}
}

# the logical lines of a spice text as lists of raw line numbers, each with
# its continuation lines; comments and blank lines stand alone
proc discharge::statements {lines} {
    set groups {}
    set open -1
    set number 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && $open >= 0} {
            lset groups $open [concat [lindex $groups $open] $number]
        } elseif {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend groups [list $number]
        } else {
            lappend groups [list $number]
            set open [expr {[llength $groups] - 1}]
        }
        incr number
    }
    return $groups
}

proc discharge::words {lines group} {
    set words {}
    foreach number $group {
        set line [string trim [lindex $lines $number]]
        regsub {^\+} $line {} line
        regsub {\s;.*$} $line {} line
        lappend words {*}[regexp -all -inline {\S+} $line]
    }
    return $words
}

# the ports of a subcircuit defined in any of the texts
proc discharge::ports {texts name} {
    foreach text $texts {
        set found [measure::subckts $text]
        if {[dict exists $found $name]} {
            return [lindex [dict get $found $name] 0]
        }
    }
    error "no subcircuit $name in the analog netlist or its includes"
}

# net of each named port of the one instance of a subcircuit inside gurwave_analog
proc discharge::instance_nets {statements subckt ports} {
    set found {}
    foreach statement $statements {
        set nodes [measure::nodes_and_model [string tolower [join $statement]]]
        if {[string index [lindex $nodes 0] 0] eq "x" && [lindex $nodes end] eq $subckt} {
            lappend found [lrange $nodes 1 end-1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of $subckt in gurwave_analog, expected one"
    }
    set nets [lindex $found 0]
    if {[llength $nets] != [llength $ports]} {
        error "the instance of $subckt has [llength $nets] nets for [llength $ports] ports"
    }
    set result {}
    foreach port $ports net $nets {
        dict set result $port $net
    }
    return $result
}

# the analog level as the bench simulates it: includes made absolute, a zero-volt
# probe at every port of the coupler but its ground, and with secondary the kit's
# smallest esd diode pair at the first base (the header's diode corner brings their
# library); returns the text and the nets read
proc discharge::analog_copy {path cells secondary} {
    variable probes
    set lines [split [measure::read_text $path] "\n"]
    set groups [statements $lines]

    # includes, and the statements inside gurwave_analog
    set texts [list [join $lines "\n"]]
    set inside 0
    set body {}
    set analog_ports {}
    foreach group $groups {
        set words [words $lines $group]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".include"} {
            set included [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            lappend texts [measure::read_text $included]
            lset lines [lindex $group 0] ".include $included"
        } elseif {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "gurwave_analog"} {
            set inside 1
            set analog_ports [measure::nodes_and_model [string tolower [join [lrange $words 2 end]]]]
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
            set ends [lindex $group 0]
        } elseif {$inside && [string index $keyword 0] ne "*" && $keyword ne ""} {
            lappend body $words
        }
    }
    if {![info exists ends]} {
        error "no subcircuit gurwave_analog in $path"
    }
    foreach port {vcc vss} {
        if {$port ni $analog_ports} {
            error "gurwave_analog has no port $port"
        }
    }

    set coupler_ports [ports $texts coupler]
    set coupler [instance_nets $body coupler $coupler_ports]
    set core [instance_nets $body lna_core [ports [list $cells] lna_core]]
    foreach port {b1 e1} {
        if {![dict exists $core $port]} {
            error "lna_core has no port $port"
        }
    }

    # the coupler's instance on one line, each probed port on a probe net
    set added {}
    foreach group $groups {
        set words [words $lines $group]
        set nodes [measure::nodes_and_model [string tolower [join $words]]]
        if {[string index [lindex $nodes 0] 0] ne "x" || [lindex $nodes end] ne "coupler"} continue
        set parameters [lsearch -all -inline -glob $words *=*]
        set nets [lrange $nodes 1 end-1]
        foreach {port direction} $probes {
            if {$port ni $coupler_ports} {
                error "the coupler has no port $port (ports [join $coupler_ports {, }])"
            }
            set index [lsearch -exact $coupler_ports $port]
            set net [lindex $nets $index]
            lset nets $index probe_$port
            if {$direction eq "in"} {
                lappend added "Vprobe_$port $net probe_$port 0"
            } else {
                lappend added "Vprobe_$port probe_$port $net 0"
            }
        }
        lset lines [lindex $group 0] [join [concat [lindex $nodes 0] $nets coupler $parameters]]
        foreach number [lrange $group 1 end] {
            lset lines $number "*"
        }
    }
    if {$secondary} {
        set base [dict get $core b1]
        lappend added "Xsecondary_vdd vcc $base vss diodevdd_2kv" "Xsecondary_vss vcc $base vss diodevss_2kv"
    }
    lset lines $ends [join [concat $added [list [lindex $lines $ends]]] "\n"]

    set nets [dict create pad rf_in base [dict get $core b1] emitter [dict get $core e1] iso [dict get $coupler iso]]
    list [join $lines "\n"] $nets
}

proc discharge::analog_path {} {
    variable root
    file join $root spice gurwave_analog.spice
}

proc discharge::write {name text} {
    set path [file join [rf::setting SIGNOFF_DIR] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# rails and logic sources of the rf benches, all scaled by powered
proc discharge::fixture {} {
    set text [rf::fixture]
    set changes [list \
        "Vcc vcc_s 0 \{vdd\}" "Vcc vcc_s 0 \{vdd*powered\}" \
        "Vdl vddl_s 0 \{vddl\}" "Vdl vddl_s 0 \{vddl*powered\}" \
        "Vref vref_s 0 1.2" "Vref vref_s 0 \{1.2*powered\}" \
        "*vddl\}" "*vddl*powered\}"]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the rf benches' fixture has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# the tester: hbm after the thesis's chapter 1 network, cdm as the coupler
# paper's current pulse; the tester's current is read at vtester
proc discharge::tester {event} {
    switch -- $event {
        hbm {
            return {
* 100 pf charged to 2 kv, as an uncharged 100 pf behind a 2 kv step
* the relay's closing is the step's 0.1 ns rise; the thesis gives no value for the
* stray and board capacitances, so 1 pf and 10 pf are this project's
Vhbm hbm_charge 0 pwl(0 0 0.1n 2k)
Chbm hbm_charge hbm_body 100p
Rhbm hbm_body hbm_series 1.5k
Cstray hbm_body hbm_series 1p
Lhbm hbm_series hbm_out 7.5u
Cboard hbm_out 0 10p
Vtester hbm_out rf_in 0
}
        }
        cdm {
            return {
* 5 a peak, 170 ps rise time constant, 1 ns to the peak and the same time constant down
Icdm 0 cdm_out exp(0 5.014 0 170p 1n 170p)
Vtester cdm_out rf_in 0
}
        }
    }
    error "no discharge event $event"
}

proc discharge::transient {event} {
    dict get {hbm {tran 10p 40n 0 10p} cdm {tran 0.5p 3n 0 0.5p}} $event
}

proc discharge::deck {event powered secondary} {
    set cells [measure::read_text [rf::setting SIGNOFF_NETLIST]]
    lassign [analog_copy [analog_path] $cells $secondary] text nets
    set analog [write gurwave_analog_probed.spice $text]
    set pad [dict get $nets pad]
    set base xa.[dict get $nets base]
    set emitter xa.[dict get $nets emitter]
    set iso xa.[dict get $nets iso]
    set vectors [list pad_v "v($pad)" base_v "v($base)" emitter_v "v($emitter)" iso_v "v($iso)" \
        tester_a "i(vtester)" rf_in_port_a "i(v.xa.vprobe_rf_in)" thru_port_a "i(v.xa.vprobe_thru)" \
        cpl_port_a "i(v.xa.vprobe_cpl)" iso_port_a "i(v.xa.vprobe_iso)"]
    set saved [list $pad $base $emitter $iso vtester#branch]
    foreach port {rf_in thru cpl iso} {
        lappend saved v.xa.vprobe_$port#branch
    }
    set lets {}
    foreach {name expression} $vectors {
        lappend lets "let $name = $expression"
    }
    return [join [list \
        "gurwave $event discharge into rf_in, rails [expr {$powered ? {up} : {down}}]" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".include $analog" \
        ".param powered=$powered" \
        [fixture] [tester $event] \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        [expr {$powered ? [rf::search] : ""}] \
        "save [join $saved]" [transient $event] {*}$lets \
        "wrdata discharge.dat [join [dict keys $vectors]]" ".endc" ".end"] "\n"]
}

# the noise bench's deck on the copy with the diode pair at the first base
proc discharge::noise_deck {} {
    set cells [measure::read_text [rf::setting SIGNOFF_NETLIST]]
    lassign [analog_copy [analog_path] $cells 1] text nets
    set analog [write gurwave_analog_secondary.spice $text]
    set deck [rf::deck noise]
    set original ".include $rf::root/spice/gurwave_analog.spice"
    if {[string first $original $deck] < 0} {
        error "the noise deck does not include $rf::root/spice/gurwave_analog.spice"
    }
    string map [list $original ".include $analog"] $deck
}

proc discharge::main {event {state {}} {variant {}}} {
    set post::folder [rf::setting SIGNOFF_DIR]
    if {$event eq "noise"} {
        if {$state ne "secondary" || $variant ne ""} {
            error "the noise run takes only secondary"
        }
        set output [rf::simulate noise [noise_deck]]
        measure::report code [rf::printed $output code]
        post::noise
        return
    }
    if {$event ni {hbm cdm} || $state ni {off on} || $variant ni {{} secondary}} {
        error "usage: tclsh benches/discharge.tcl hbm|cdm off|on ?secondary?, or noise secondary"
    }
    set powered [expr {$state eq "on"}]
    set output [rf::simulate $event [deck $event $powered [expr {$variant eq "secondary"}]]]
    if {$powered} {
        measure::report code [rf::printed $output code]
    }
    foreach {name value} [esd::figures [post::table discharge.dat]] {
        measure::report $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {discharge::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
