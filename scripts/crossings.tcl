#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl RECORD [BENCH ...]

set configuration crossings/gurwave_crossings.toml
set corners {
    slow_cold -40
    fast_hot_low 85
    slow_devices_fast_passives -40
    fast_devices_slow_passives 85
}
set benches {sparam noise esd refloop por cal coupler}

proc run {bench corner temperature} {
    global configuration
    set command [list signoff sim $configuration $bench --corner $corner --at temp=$temperature]
    set failed [catch {exec {*}$command 2>@1} output]
    set figures {}
    set rows {}
    foreach line [split $output "\n"] {
        if {[string match "$bench $corner *:*" $line]} {
            lappend figures [string trim [lindex [split $line :] end]]
        } elseif {[string match "row *" $line]} {
            lappend rows [string range $line 4 end]
        }
    }
    set verdict met
    if {$failed || ![llength $figures]} {
        set verdict "did not run"
        lappend rows [lindex [split [string trim $output] "\n"] end]
    } elseif {[llength [lsearch -all -inline -not -glob $rows "*, met *"]]} {
        set verdict missed
    }
    list $verdict [join $figures "; "] [join $rows "; "]
}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/crossings.tcl RECORD \[BENCH ...\]"
    exit 2
}
set record [lindex $argv 0]
if {[llength $argv] > 1} {
    set benches [lrange $argv 1 end]
}

set lines {}
set misses 0
foreach {corner temperature} $corners {
    foreach bench $benches {
        lassign [run $bench $corner $temperature] verdict figures rows
        puts "$bench $corner: $verdict"
        if {$verdict ne "met"} {
            incr misses
        }
        lappend lines "| $bench | $corner | $verdict | $figures | $rows |"
    }
}

set channel [open $record w]
puts $channel "# Crossing runs\n"
puts $channel "Each block's shortest bench run once at the crossings of process, supply and temperature that the three sign-off corners leave out, on the schematic. The corners are defined in crossings/gurwave_crossings.toml, and this file is written by `make crossings` (tclsh scripts/crossings.tcl). A row that is missed or a bench that did not run is listed as such.\n"
puts $channel "| Corner | Devices | Passives | Temperature | Rails |"
puts $channel "|---|---|---|---|---|"
puts $channel "| slow_cold | ss, HBT wcs | wcs | -40 C | 1.9 V, 1.14 V |"
puts $channel "| fast_hot_low | ff, HBT bcs | bcs | 85 C | 1.9 V, 1.14 V |"
puts $channel "| slow_devices_fast_passives | ss, HBT wcs | bcs | -40 C | 1.9 V, 1.14 V |"
puts $channel "| fast_devices_slow_passives | ff, HBT bcs | wcs | 85 C | 1.9 V, 1.14 V |\n"
puts $channel "| Bench | Corner | Verdict | Figures | Rows |"
puts $channel "|---|---|---|---|---|"
puts $channel [join $lines "\n"]
puts $channel "\n$misses of [llength $lines] runs missed a row or did not run."
close $channel
exit [expr {$misses > 0}]
