#!/usr/bin/env tclsh
# usage: tclsh tests/cases/fit/generate.tcl, after make model
# writes sparam.dat and noise.dat beside this script from ngspice runs of the
# verilog-a model with the parameters of known.tcl, at 27 C, in the formats
# of the rf benches

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $here known.tcl]

set osdi [file join $root build model gurwave_amp.osdi]
if {![file readable $osdi]} {
    puts stderr "missing $osdi (make model)"
    exit 1
}

set card [list ".model gurwave_amp_known gurwave_amp"]
dict for {name value} $known_parameters {
    lappend card "+ $name=$value"
}
set card [join $card "\n"]

set decks [dict create sparam [join [list \
    "gurwave model with known parameters, s-parameters" \
    ".temp 27" \
    "N1 pad out gurwave_amp_known" $card \
    "Vport1 pad 0 dc 0 ac 1 portnum 1 z0 50" \
    "Vport2 out 0 dc 0 ac 0 portnum 2 z0 50" \
    ".control" "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
    "sp lin 239 1g 120g" \
    "wrdata [file join $here sparam.dat] s_1_1 s_2_1 s_1_2 s_2_2" \
    ".endc" ".end"] "\n"] noise [join [list \
    "gurwave model with known parameters, noise" \
    ".temp 27" \
    ".options sparse" \
    "N1 pad out gurwave_amp_known" $card \
    "Vsource source 0 dc 0 ac 1" \
    "Rsource source pad 50" \
    "Rload out 0 50" \
    ".control" "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
    "noise v(out) Vsource lin 15 57g 64g" \
    "setplot previous" \
    "wrdata [file join $here noise.dat] inoise_spectrum" \
    ".endc" ".end"] "\n"]]

set scratch [file join $root build tests fit_generate]
file mkdir $scratch
dict for {name text} $decks {
    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck > [file join $scratch $name.log] 2>@1}]} {
        puts stderr "ngspice failed on $deck"
        exit 1
    }
    set channel [open [file join $scratch $name.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*(error|fatal)\b.*$} $log line]} {
        puts stderr "$deck: $line"
        exit 1
    }
}
