# magic writes an rsil with its w and l only, under a name that changes with
# each drawing, so rsense is found by its nets: the one rsil of lna_core with
# a terminal on sense

source [file join [file dirname [info script]] measure.tcl]

namespace eval rsense {}

proc rsense::exactly_one {found where} {
    if {[llength $found] != 1} {
        error "[llength $found] rsil devices $where, not one: [join $found {, }]"
    }
    return [lindex $found 0]
}

# rsense's instance name and the netlist with sw_et=1 on it; an rsil reads
# Xname terminal terminal body rsil w=.. l=..
proc rsense::heated_netlist {text} {
    set lines [split $text "\n"]
    set inside 0
    set core 0
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "lna_core"}]
            incr core $inside
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [lindex $words 4] eq "rsil" && "sense" in [lrange $words 1 2]} {
            lappend found $index
        }
        incr index
    }
    if {$core != 1} {
        error "$core lna_core subcircuits in the netlist, not one"
    }
    set name [exactly_one [lmap index $found {lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0}] "on sense in lna_core"]
    set index [lindex $found 0]
    set line [lindex $lines $index]
    if {[regexp -nocase {\ysw_et\s*=\s*\S+} $line]} {
        regsub -nocase {\ysw_et\s*=\s*\S+} $line sw_et=1 line
    } else {
        append line " sw_et=1"
    }
    list [string tolower $name] [join [lreplace $lines $index $index $line] "\n"]
}

# the alter of rsense in the text of "listing e", where the rsil X of lna_core
# at INSTANCE reads n.INSTANCE.X.nr1 terminal body terminal thermal INSTANCE.X:rmod_rsil
proc rsense::alter_command {listing instance net} {
    set prefix [string tolower "n.$instance."]
    set net [string tolower $net]
    set found {}
    foreach line [split [string tolower $listing] "\n"] {
        if {![regexp {^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(\S+)} $line -> device one two model]} {
            continue
        }
        if {[string first $prefix $device] != 0 || ![string match *:rmod_rsil $model]} {
            continue
        }
        set name [string range $device [string length $prefix] end]
        if {![regexp {^[^.]+\.nr1$} $name]} {
            continue
        }
        if {$one eq $net || $two eq $net} {
            lappend found $device
        }
    }
    set device [exactly_one $found "on $net under $instance"]
    return "alter @$device\[sw_et\]=1"
}

# tclsh scripts/rsense.tcl LISTING INSTANCE NET SCRIPT, for a deck's source command
proc rsense::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/rsense.tcl listing instance net script"
    }
    lassign $arguments listing instance net script
    file delete $script
    set command [alter_command [measure::read_text $listing] $instance $net]
    set channel [open $script w]
    puts $channel [join [list "*ng_script" ".control" $command "echo \"rsense: $command\"" ".endc"] "\n"]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rsense::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
