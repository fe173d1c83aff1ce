package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases startup]
source [file join $here .. scripts post.tcl]
set scratch [makeDirectory startup_runs]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the figures that post::startup prints for a ramp and a high case, as a dict
proc startup_figures {ramp high} {
    global cases scratch
    set folder [file join $scratch [incr ::stage_count]]
    file mkdir $folder
    if {$ramp ne ""} {
        file copy [file join $cases $ramp] [file join $folder startup_ramp.dat]
    }
    if {$high ne ""} {
        file copy [file join $cases $high] [file join $folder startup_high.dat]
    }
    set post::folder $folder
    set path [file join $folder figures.txt]
    set measure::output [open $path w]
    set failed [catch {post::startup} message]
    close $measure::output
    set measure::output stdout
    if {$failed} {
        error $message
    }
    set result [dict create]
    set channel [open $path r]
    foreach line [split [string trim [read $channel]] "\n"] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    close $channel
    return $result
}
set stage_count 0

test startup-once {one release: one edge, the rails at it, and the release on the high ramp} -body {
    set result [startup_figures ramp_once.dat high.dat]
    list [dict get $result reset_edges] \
        [near [dict get $result vcc_release_v] 1.808 1e-4] \
        [near [dict get $result vddl_release_v] 1.0845 1e-4] \
        [near [dict get $result vcc_release_high_v] 1.8485 1e-4]
} -result {1 1 1 1}

test startup-low-logic-rail {rst_n that follows vddl below 0.3 V is not an edge} -body {
    dict get [startup_figures ramp_once.dat high.dat] reset_edges
} -result 1

test startup-never {a reset that never releases gives no edge and no release rails} -body {
    set result [startup_figures ramp_never.dat high.dat]
    list [dict get $result reset_edges] [dict exists $result vcc_release_v] [dict exists $result vddl_release_v]
} -result {0 0 0}

test startup-reasserted {a release that falls again is two edges, with the rails of the first rise} -body {
    set result [startup_figures ramp_reasserted.dat high.dat]
    list [dict get $result reset_edges] [near [dict get $result vcc_release_v] 1.711 1e-4]
} -result {2 1}

test startup-glitch {rst_n high above 0.3 V of vddl before the release counts, the release after it too, and the rails are read at the first rise} -body {
    set result [startup_figures ramp_glitch.dat high.dat]
    list [dict get $result reset_edges] [near [dict get $result vcc_release_v] 0.48676 1e-4]
} -result {3 1}

test startup-high-never {no release on the high ramp fails} -body {
    startup_figures ramp_once.dat high_never.dat
} -returnCodes error -match glob -result {no rise*}

test startup-missing-high {a missing high run fails} -body {
    startup_figures ramp_once.dat ""
} -returnCodes error -match glob -result {*startup_high.dat*}

test startup-missing-column {a run without rst_n's column fails} -body {
    set channel [open [file join $cases ramp_once.dat] r]
    set lines [lmap line [split [string trim [read $channel]] "\n"] {join [lreplace [regexp -all -inline {\S+} $line] 3 3] " "}]
    close $channel
    set folder [file join $scratch stripped]
    file mkdir $folder
    set channel [open [file join $folder startup_ramp.dat] w]
    puts $channel [join $lines "\n"]
    close $channel
    file copy -force [file join $cases high.dat] [file join $folder startup_high.dat]
    set post::folder $folder
    post::startup
} -returnCodes error -match glob -result {*v(rst_n)*}

cleanupTests
