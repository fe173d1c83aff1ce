# shared by the scripts that write records of runs made outside ci

namespace eval records {}

# a run's printed output and whether it failed; a run with no log or no
# status beside it did not finish
proc records::run_log {log} {
    set output "no output: $log is missing"
    set failed 1
    if {[file exists $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    if {[file exists $log.status]} {
        set channel [open $log.status r]
        set failed [expr {[string trim [read $channel]] ne "0"}]
        close $channel
    }
    list $output $failed
}

# the record's line that names its runs by the time the last one ended
proc records::ended {folder} {
    set times [lmap log [glob -nocomplain [file join $folder *.log]] {file mtime $log}]
    if {![llength $times]} {
        return ""
    }
    set last [lindex [lsort -integer $times] end]
    return "The last of these runs ended at [clock format $last -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
}

# a markdown table: the header row, its rule and one line a row
proc records::table {columns rows} {
    set rule "|[string repeat ---| [llength $columns]]"
    return "| [join $columns { | }] |\n$rule\n[join $rows \n]"
}
