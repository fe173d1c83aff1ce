package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases stress]
source [file join $here .. scripts post.tcl]

set scratch [makeDirectory stress_runs]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_table {name} {
    global cases
    measure::read_table [file join $cases $name]
}

# a run folder holding the given texts
proc staged_run {files} {
    global scratch
    set folder [file join $scratch run[incr ::run_count]]
    file mkdir $folder
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}
set run_count 0

# all that post::trip prints for a folder
proc trip_output {folder} {
    set post::folder $folder
    set path [file join $folder figures.txt]
    set measure::output [open $path w]
    set failed [catch {post::trip} message]
    close $measure::output
    set measure::output stdout
    if {$failed} {
        error $message
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

set deck [case_text run.sp]
set cells [case_text cells.spice]
set table [case_text stress.dat]
set models {sg13_lv_nmos sg13_lv_pmos}

test devices-placed {the devices under the deck's cells, ports mapped and inner nets by path} -body {
    measure::placed_devices $deck $cells $models {comparator clock_buffer}
} -result {{xcomparator.xmp v(out) v(in) v(vdd) v(vdd)} {xcomparator.xmn v(out) v(in) 0 0} {xclock.xfirst.xmp v(xclock.mid) v(out) v(vdd) v(vdd)} {xclock.xfirst.xmn v(xclock.mid) v(out) 0 0} {xclock.xsecond.xmp v(late) v(xclock.mid) v(vdd) v(vdd)} {xclock.xsecond.xmn v(late) v(xclock.mid) 0 0}}

test stress-known {out at 1.5 V against ground in the last row, across the nmos drain and source} -body {
    measure::terminal_stress [case_table known.dat] {{xm1 v(out) v(in) v(vdd) v(vdd)} {xm2 v(out) v(in) 0 0}}
} -result {1.5 xm2 d-s 2e-9}

test stress-gate-drain {the gate against the drain, worst once with the gate above the drain and once below it} -body {
    set device {{xm1 v(d) v(g) v(s) v(s)}}
    list [measure::terminal_stress [case_table gate_above.dat] $device] [measure::terminal_stress [case_table gate_below.dat] $device]
} -result {{1.5 xm1 g-d 1e-9} {1.75 xm1 g-d 0}}

test stress-either-sign {a difference of -1.4 V beats one of +1.0 V, whichever terminal is higher} -body {
    set data [case_table sign.dat]
    list [lindex [measure::terminal_stress $data {{xm1 v(a) v(b) v(b) v(b)}}] 0] \
        [lindex [measure::terminal_stress $data {{xm1 v(b) v(a) v(a) v(a)}}] 0]
} -result {1.4 1.4}

test stress-worst-device {the worse of two devices, listed in either order} -body {
    set data [case_table two.dat]
    set low {xlow v(a) v(b) 0 0}
    set high {xhigh v(c) v(b) 0 0}
    list [measure::terminal_stress $data [list $low $high]] [measure::terminal_stress $data [list $high $low]]
} -result {{1.3 xhigh d-s 0} {1.3 xhigh d-s 0}}

test stress-worst-row {the worst row, last or first} -body {
    list [measure::terminal_stress [case_table rising.dat] {{xm1 v(a) 0 0 0}}] \
        [measure::terminal_stress [case_table falling.dat] {{xm1 v(a) 0 0 0}}]
} -result {{1.3 xm1 d-s 2e-9} {1.3 xm1 d-s 0}}

test stress-one-net {a device with every terminal on one net has nothing to measure} -body {
    measure::terminal_stress [case_table rising.dat] {{xm1 v(a) v(a) v(a) v(a)}}
} -returnCodes error -match glob -result {no two terminals*}

test stress-missing-column {a net that the bench did not write fails} -body {
    measure::terminal_stress [case_table rising.dat] {{xm1 v(a) v(b) 0 0}}
} -returnCodes error -match glob -result {no column v(b)*}

test stress-garbled-device {a device given with three terminals fails} -body {
    measure::terminal_stress [case_table rising.dat] {{xm1 v(a) 0 0}}
} -returnCodes error -match glob -result {a device is a name and four terminals*}

test devices-garbled-line {an sg13_lv device line with three nets fails} -body {
    measure::placed_devices $deck [string map {{XMp y a vdd vdd} {XMp y a vdd}} $cells] $models {comparator}
} -returnCodes error -match glob -result {xcomparator.xmp: 3 terminals*}

test devices-ports {an instance a net short of its cell's ports fails} -body {
    measure::placed_devices [string map {{Xcomparator in out vdd 0} {Xcomparator in out vdd}} $deck] $cells $models {comparator}
} -returnCodes error -result {xcomparator: 3 nets for the 4 ports of comparator}

test devices-unplaced {a required cell that the deck does not place fails} -body {
    measure::placed_devices $deck $cells $models {comparator por}
} -returnCodes error -result {the deck places no por of the netlist}

test devices-no-ends {a subcircuit without .ends fails} -body {
    measure::subckts [string map {".ends clock_buffer" ""} $cells]
} -returnCodes error -result {subcircuit clock_buffer has no .ends}

test trip-figure {the figure and where it occurs, from a run's deck, netlist and table} -body {
    trip_output [staged_run [list run.sp $deck cells.spice $cells stress.dat $table]]
} -result {lv_stress_max_v = 1.42
lv_stress_worst: xclock.xfirst.xmn d-s at 2.0000 ns, 6 devices}

test trip-missing-data {a run without its table fails} -body {
    trip_output [staged_run [list run.sp $deck cells.spice $cells]]
} -returnCodes error -match glob -result {missing data file*stress.dat}

test trip-missing-netlist {a run without its netlist fails} -body {
    trip_output [staged_run [list run.sp $deck stress.dat $table]]
} -returnCodes error -match glob -result {missing file*cells.spice}

test trip-garbled-data {a value that is no number fails} -body {
    trip_output [staged_run [list run.sp $deck cells.spice $cells stress.dat [string map {-0.05 nan?} $table]]]
} -returnCodes error -match glob -result {*'nan?' is not a number}

test trip-short-row {a row with a value missing fails} -body {
    trip_output [staged_run [list run.sp $deck cells.spice $cells stress.dat [string map {{ 1.31 } { }} $table]]]
} -returnCodes error -match glob -result {*5 values for 6 columns}

cleanupTests
