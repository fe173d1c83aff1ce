#!/usr/bin/env tclsh
# usage: tclsh scripts/datasheet.tcl CONFIGURATION SPEC_FOLDER RUN OUTPUT_FOLDER
#
# writes the datasheet's generated tables, datasheet_figures.rst and
# datasheet_supply.rst, and the README's results table, results.md, from the
# spec folder of one whole signoff run; RUN names that run in each heading

source [file join [file dirname [info script]] results.tcl]

namespace eval datasheet {}

proc datasheet::read_file {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the [[spec]] rows of a configuration and the files it includes, in order
proc datasheet::rows {configuration} {
    set text [read_file $configuration]
    set rows {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [rows $included]
    }
    foreach block [lrange [split [regsub -all {\n\[\[} $text "\n\x01\[\["] "\x01"] 1 end] {
        if {![string match {\[\[spec\]\]*} $block]} {
            continue
        }
        set row [dict create stretch false unit ""]
        foreach line [split $block "\n"] {
            if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        foreach key {name figure about} {
            if {![dict exists $row $key]} {
                error "$configuration: a spec row has no $key"
            }
        }
        lappend rows $row
    }
    return $rows
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {![llength $parts]} {
        error "row [dict get $row name] has no limit"
    }
    join $parts ", "
}

# signoff's table, keyed by each row's description; a description may hold a
# bar of its own (|S11 S22 - S12 S21|, written \| there), so each line is
# matched against the descriptions that the configuration gives
proc datasheet::table {spec descriptions} {
    set lines [split [string trim [read_file [file join $spec table.md]]] "\n"]
    set header [lmap cell [lrange [split [lindex $lines 0] |] 2 end-1] {string trim $cell}]
    set result [dict create]
    foreach line [lrange $lines 2 end] {
        foreach about $descriptions {
            set escaped [string map {| \\|} $about]
            if {[string first "| $escaped |" $line] == 0} {
                set rest [string range $line [string length "| $escaped "] end]
                set cells [lmap cell [lrange [split $rest |] 1 end-1] {string trim $cell}]
                if {[llength $cells] != [llength $header]} {
                    error "table.md: cannot read the line of '$about'"
                }
                set entry [dict create Row $about]
                foreach name $header cell $cells {
                    dict set entry $name $cell
                }
                dict set result $about $entry
                break
            }
        }
    }
    return $result
}

# every value of every row, with where it was taken and from which netlist
proc datasheet::values {spec} {
    set lines [split [string trim [read_file [file join $spec values.csv]]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv has the columns [lindex $lines 0]"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "values.csv line of [llength $fields] fields: $line"
        }
        lassign $fields name where value unit netlist
        dict lappend result $name [list $where $value $netlist]
    }
    return $result
}

# the fields of one csv line; a field in double quotes may hold commas, and
# two double quotes inside it stand for one (a statistic row's where does)
proc datasheet::csv_fields {line} {
    set fields {}
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> quoted comma rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> plain comma rest]} {
            lappend fields $plain
        } else {
            error "unread csv line: $line"
        }
        if {$comma eq ""} {
            return $fields
        }
        set line $rest
    }
}

proc datasheet::typical {entries} {
    foreach preferred {{tt temp=27*} {tt} {tt *}} {
        foreach entry $entries {
            lassign $entry where value
            if {[string match $preferred $where]} {
                if {$where in {tt {tt temp=27} {tt temp=27.0}}} {
                    return [format %.4g $value]
                }
                return "[format %.4g $value] ($where)"
            }
        }
    }
    return ""
}

proc datasheet::source {row entries} {
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        model {return "model, fitted to the extracted layout"}
        logic {return "RTL in Icarus"}
        flow {return "routed logic"}
    }
    set netlists [lsort -unique [lmap entry $entries {lindex $entry 2}]]
    if {"layout" in $netlists || "extracted" in $netlists} {
        return "extracted layout"
    }
    if {$bench in {sparam noise esd cal chain refloop core}} {
        # these benches hold the extracted lna_core even where the table
        # names the schematics of the blocks around it
        return "extracted layout of lna_core, other blocks schematic"
    }
    # the passive benches name no netlist, and their models are hand-written
    set netlists [lsearch -all -inline -not -exact $netlists ""]
    if {$netlists eq "configured"} {
        return "hand-written passive models"
    }
    if {[llength $netlists]} {
        return [join $netlists ", "]
    }
    return schematic
}

proc datasheet::rst_row {cells} {
    set lines [list "   * - [lindex $cells 0]"]
    foreach cell [lrange $cells 1 end] {
        lappend lines "     - $cell"
    }
    join $lines "\n"
}

proc datasheet::md_row {cells} {
    return "| [join $cells { | }] |"
}

# one line a row, in rst for the datasheet or markdown for the readme
proc datasheet::figures {configuration spec run format} {
    set rows [rows $configuration]
    set table [table $spec [lmap row $rows {dict get $row about}]]
    set values [values $spec]
    set header {Row Description Limit Typical Worst Where Margin Source Status}
    set note "Figures of $run (signoff run of [file tail $configuration]), generated by scripts/datasheet.tcl from that run's spec table and values."
    if {$format eq "rst"} {
        set lines [list $note "" ".. list-table::" "   :header-rows: 1" \
            "   :widths: 11 20 9 9 9 11 7 12 12" "" [rst_row $header]]
    } else {
        set lines [list $note "" [md_row $header] [md_row [lrepeat [llength $header] ---]]]
    }
    foreach row $rows {
        set name [dict get $row name]
        set about [dict get $row about]
        set unit [dict get $row unit]
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set worst ""
        set where ""
        set status "not run"
        if {[dict exists $table $about]} {
            set entry [dict get $table $about]
            set worst [dict get $entry Worst]
            set where [dict get $entry Where]
            set status [dict get $entry Status]
        }
        if {[dict get $row stretch] eq "true" && ![string match "*stretch*" $status]} {
            set status "stretch, $status"
        }
        set limit [limit $row]
        set margin ""
        if {$worst ne "" && ![string match "*,*" $limit]} {
            set margin [string trim "[margin $limit $worst] $unit"]
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        set typical [typical $entries]
        set cells [list $name "$about (bench $bench)" [string trim "$limit $unit"] \
            [expr {$typical eq "" ? "" : [string trim "$typical $unit"]}] \
            [expr {$worst eq "" ? "" : [string trim "$worst $unit"]}] $where \
            $margin [source $row $entries] $status]
        if {$format eq "rst"} {
            lappend lines [rst_row $cells]
        } else {
            lappend lines [md_row [lmap cell $cells {string map {| \\|} $cell}]]
        }
    }
    join $lines "\n"
}

# figures that the cal bench prints beside its rows, from every cal run's log
proc datasheet::cal_figure {spec name} {
    set found {}
    foreach log [glob -nocomplain [file join $spec cal * command.log]] {
        set run [file tail [file dirname $log]]
        if {[regexp -line "^$name = (\\S+)" [read_file $log] -> value]} {
            lappend found [list $run $value]
        }
    }
    if {![llength $found]} {
        error "no cal run printed $name"
    }
    return $found
}

proc datasheet::supply {spec run flow_log} {
    set lines [list "Figures of $run. Generated by scripts/datasheet.tcl; do not edit." "" \
        ".. list-table::" "   :header-rows: 1" "   :widths: 50 16 16 18" "" \
        [rst_row {Figure Typical Highest Where}]]
    foreach {name label} {
        search_vcc_peak_ma "vcc current during the search, peak (mA)"
        vcc_ma "vcc current after calibration (mA)"
        vref_load_ma "current drawn from vref after calibration (mA)"
    } {
        set found [cal_figure $spec $name]
        set typical ""
        set highest {"" -1e30}
        foreach item $found {
            lassign $item where value
            if {$where eq "tt_temp_85"} {
                set typical "[format %.3g $value] (tt, 85 C)"
            }
            if {$value > [lindex $highest 1]} {
                set highest $item
            }
        }
        lappend lines [rst_row [list $label $typical [format %.3g [lindex $highest 1]] [lindex $highest 0]]]
    }
    if {$flow_log ne ""} {
        if {![regexp -line {^logic_power_uw = (\S+)} [read_file $flow_log] -> power]} {
            error "$flow_log printed no logic_power_uw"
        }
        lappend lines [rst_row [list "trim logic, from the routed flow's power report (uW)" [format %.3g $power] "" "flow bench"]]
    }
    join $lines "\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet.tcl CONFIGURATION SPEC_FOLDER RUN OUTPUT_FOLDER"
        exit 2
    }
    lassign $argv configuration spec run output
    if {[catch {
        set channel [open [file join $output datasheet_figures.rst] w]
        puts $channel [datasheet::figures $configuration $spec $run rst]
        close $channel
        set channel [open [file join $output results.md] w]
        puts $channel [datasheet::figures $configuration $spec $run markdown]
        close $channel
        set flow_logs [glob -nocomplain [file join $spec flow * run.log] [file join $spec flow * command.log]]
        set channel [open [file join $output datasheet_supply.rst] w]
        puts $channel [datasheet::supply $spec $run [lindex $flow_logs 0]]
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
