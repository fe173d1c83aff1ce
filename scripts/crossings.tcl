#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl RECORD [--record-only] [BENCH ...]
#
# Runs each block's shortest bench at the crossing corners of
# crossings/gurwave_crossings.toml, and the supply crossing and the rf bench
# with doubled wiring estimates at the lock's three corners, then writes
# RECORD. The benches run side by side, one
# process each, and every bench takes its corners one after the other, so
# that no two runs share a bench's folder.

source [file join [file dirname [info script]] records.tcl]

namespace eval crossings {
    variable configuration crossings/gurwave_crossings.toml
    variable corners {
        slow_cold -40
        fast_hot_low 85
        slow_devices_fast_passives -40
        fast_devices_slow_passives 85
    }
    variable benches {sparam noise esd refloop por cal coupler supply sparam_doubled}
    # benches run at the lock's three corners, at all their temperatures, and
    # those of them that also run at the crossings
    variable lock_corners {tt slow fast}
    variable lock_benches {supply sparam_doubled}
    variable crossing_benches {sparam noise esd refloop por cal coupler supply}
    variable folder build/crossings
}

# the verdict, figures and rows of one run's printed output; a run that
# failed or printed no figure did not run, and a row not met is a miss
proc crossings::verdict {bench corner output failed} {
    set figures {}
    set rows {}
    foreach line [split $output "\n"] {
        if {[string match "$bench $corner*:*" $line]} {
            lappend figures [string trim [join [lrange [split $line :] 1 end] :]]
        } elseif {[string match "row *" $line]} {
            lappend rows [string range $line 4 end]
        }
    }
    # signoff sim exits 1 on a missed row as well as on a run that failed
    set unmet [lsearch -all -inline -not -regexp $rows {, met[ :]}]
    set unmeasured [expr {![llength $figures] || [llength [lsearch -all -inline -glob $rows "*not measured*"]]}]
    set verdict met
    if {!$unmeasured && [llength $unmet]} {
        set verdict missed
    } elseif {$unmeasured || $failed} {
        set verdict "did not run"
        lappend rows [lindex [split [string trim $output] "\n"] end]
    }
    list $verdict [join $figures "; "] [join $rows "; "]
}

# one shell line a run: the command, its output in a log, its status beside it
proc crossings::script {runs} {
    variable configuration
    variable folder
    set lines {}
    foreach {bench corner at} $runs {
        set log [file join $folder $bench.$corner.log]
        set command [list signoff sim $configuration $bench --corner $corner --samples 0 {*}$at]
        lappend lines "[join $command] > $log 2>&1; echo \$? > $log.status"
    }
    join $lines "\n"
}

proc crossings::read_run {bench corner} {
    variable folder
    lassign [records::run_log [file join $folder $bench.$corner.log]] output failed
    verdict $bench $corner $output $failed
}

proc crossings::main {record selected} {
    variable corners
    variable benches
    variable lock_corners
    variable lock_benches
    variable crossing_benches
    variable folder
    set record_only [expr {[lindex $selected 0] eq "--record-only"}]
    if {$record_only} {
        set selected [lrange $selected 1 end]
    }
    if {[llength $selected]} {
        set benches $selected
    }
    set plan {}
    set scripts {}
    foreach bench $benches {
        set runs {}
        if {$bench in $crossing_benches} {
            foreach {corner temperature} $corners {
                lappend runs $bench $corner [list --at temp=$temperature]
                lappend plan $bench $corner
            }
        }
        if {$bench in $lock_benches} {
            foreach corner $lock_corners {
                lappend runs $bench $corner {}
                lappend plan $bench $corner
            }
        }
        lappend scripts [script $runs]
    }

    # --record-only rewrites the record from the logs of the last run
    if {!$record_only} {
        file delete -force $folder
        file mkdir $folder
        set pipes [lmap text $scripts {open [list | sh -c $text 2>@1] r}]
        foreach pipe $pipes {
            read $pipe
            catch {close $pipe}
        }
    }
    set lines {}
    set misses 0
    foreach {bench corner} $plan {
        lassign [read_run $bench $corner] verdict figures rows
        puts "$bench $corner: $verdict"
        if {$verdict ne "met"} {
            incr misses
        }
        lappend lines "| $bench | $corner | $verdict | $figures | $rows |"
    }
    set channel [open $record w]
    puts $channel "# Crossing runs\n"
    puts $channel "Written by `make crossings` (tclsh scripts/crossings.tcl), a generated file. Each block's shortest bench is run once at the crossings of process, supply and temperature that the three sign-off corners leave out, with lna_core extracted from its drawing and the other blocks from their schematics. The supply crossing (bench supply) decides the trim at 1.75 V and 0.95 V, each reset threshold less its 50 mV tolerance, then runs the same code at 2.1 V and 1.26 V, at the lock's three corners and at the crossings. The rf bench with every wiring estimate of the drawn core doubled (bench sparam_doubled) runs at the lock's three corners, at -40, 27 and 85 C, and is judged on K from 1 to 120 GHz and S11 in band. The corners are defined in crossings/gurwave_crossings.toml. A row that is missed or a bench that did not run is listed as such.\n"
    set ended [records::ended $folder]
    if {$ended ne ""} {
        puts $channel "$ended\n"
    }
    puts $channel "| Corner | Devices | Passives | Temperature | Rails |"
    puts $channel "|---|---|---|---|---|"
    puts $channel "| slow_cold | ss, HBT wcs | wcs | -40 C | 1.9 V, 1.14 V |"
    puts $channel "| fast_hot_low | ff, HBT bcs | bcs | 85 C | 1.9 V, 1.14 V |"
    puts $channel "| slow_devices_fast_passives | ss, HBT wcs | bcs | -40 C | 1.9 V, 1.14 V |"
    puts $channel "| fast_devices_slow_passives | ff, HBT bcs | wcs | 85 C | 1.9 V, 1.14 V |"
    puts $channel "| tt, slow, fast | the lock's corners | | -40, 27 and 85 C | supply bench only |\n"
    puts $channel [records::table {Bench Corner Verdict Figures Rows} $lines]
    puts $channel "\n$misses of [llength $lines] runs missed a row or did not run."
    close $channel
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/crossings.tcl RECORD \[--record-only\] \[BENCH ...\]"
        exit 2
    }
    exit [expr {[crossings::main [lindex $argv 0] [lrange $argv 1 end]] > 0}]
}
