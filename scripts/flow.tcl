# figures of the routed trim logic, read from the flow's reports

package require json

namespace eval flow {}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# report_worst_slack prints "worst slack max 9.2085" and "worst slack min 0.2021"
proc flow::slacks {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            error "unread slack line '$line'"
        }
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "no finite $kind slack: '$value'"
        }
        if {[dict exists $result $kind]} {
            error "two $kind slacks"
        }
        dict set result $kind $value
    }
    foreach kind {max min} {
        if {![dict exists $result $kind]} {
            error "no $kind slack"
        }
    }
    return $result
}

# total of report_power -format json, which is in watts, in microwatts
proc flow::power_uw {text} {
    if {[catch {json::json2dict $text} report]} {
        error "unread power report: $report"
    }
    if {![dict exists $report Total total]} {
        error "power report has no total"
    }
    set value [dict get $report Total total]
    if {![string is double -strict $value] || $value <= 0} {
        error "power total is '$value'"
    }
    return [expr {$value * 1e6}]
}

# one value of a stage's metrics file
proc flow::metric {text key} {
    if {[catch {json::json2dict $text} metrics]} {
        error "unread metrics: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "no metric $key"
    }
    set value [dict get $metrics $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "metric $key is '$value'"
    }
    return $value
}

# a count on a line "LABEL N" of the layout report
proc flow::count {text label} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^$label (\\S+)\$" [string trim $line] -> value]} {
            if {$found ne ""} {
                error "two counts of $label"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "no count of $label"
    }
    if {![string is entier -strict $found] || $found < 0} {
        error "count of $label is '$found'"
    }
    return $found
}

# lines that leave paths untimed: a timer warning in a session's log
# (a name in the sdc that matches nothing) or anything check_setup prints
proc flow::timing_problems {log check} {
    set problems {}
    foreach line [split $log "\n"] {
        if {[regexp {^\[(WARNING|ERROR) STA-} $line]} {
            lappend problems $line
        }
    }
    foreach line [split $check "\n"] {
        if {[string trim $line] ne ""} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value < $result} {
            set result $value
        }
    }
    return $result
}
