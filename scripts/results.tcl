#!/usr/bin/env tclsh
# usage: tclsh scripts/results.tcl TABLE
# prints signoff's spec table with the margin of each worst figure to its limit

proc margin {limit worst} {
    if {![string is double -strict $worst]} {
        return ""
    }
    if {[regexp {^at least (\S+)$} $limit -> bound]} {
        return [format %.3g [expr {$worst - $bound}]]
    }
    if {[regexp {^at most (\S+)$} $limit -> bound]} {
        return [format %.3g [expr {$bound - $worst}]]
    }
    error "limit '$limit' is neither at least nor at most"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/results.tcl TABLE"
        exit 2
    }
    set channel [open [lindex $argv 0] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set header [lmap cell [lrange [split [lindex $lines 0] |] 1 end-1] {string trim $cell}]
    foreach name {Row Limit Worst Unit Where Status} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            puts stderr "no column $name in [lindex $argv 0]"
            exit 1
        }
    }

    puts "| Figure | Limit | Worst | Where | Margin | Status |"
    puts "|---|---|---|---|---|---|"
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        foreach name {Row Limit Worst Unit Where Status} {
            set $name [lindex $cells $column($name)]
        }
        puts "| $Row | $Limit $Unit | $Worst $Unit | $Where | [margin $Limit $Worst] $Unit | $Status |"
    }
}
