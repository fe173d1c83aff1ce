package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts post.tcl]

set scratch [makeDirectory measure_runs]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# run a deck of tests/cases in the scratch folder
proc run_case {deck} {
    global cases scratch
    set pwd [pwd]
    cd $scratch
    set failed [catch {exec ngspice -b [file join $cases $deck] >& [file join $scratch $deck.log]} message]
    cd $pwd
    if {$failed} {
        error "ngspice on $deck: $message"
    }
}

# figures printed by a post procedure, as a dict
proc figures {bench folder} {
    set post::folder $folder
    set path [file join $folder figures.txt]
    set measure::output [open $path w]
    set failed [catch {post::$bench} message]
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

proc staged {files} {
    global scratch
    set folder [file join $scratch stage[incr ::stage_count]]
    file mkdir $folder
    foreach {from to} $files {
        file copy -force $from [file join $folder $to]
    }
    return $folder
}
set stage_count 0

run_case pad3db.sp
run_case pad3db_noise.sp
run_case highpass.sp
run_case loops.sp
run_case chain.sp

test pad-s21 {a half-power pad reads -3.01 dB} -body {
    set result [figures sparam [staged [list [file join $scratch sparam_band.dat] sparam.dat]]]
    near [dict get $result s21_min_db] -3.0103 0.005
} -result 1

test pad-stability {a half-power pad has K of 1.25 and |delta| of 0.5} -body {
    set result [figures sparam [staged [list [file join $scratch sparam_band.dat] sparam.dat]]]
    list [near [dict get $result k_min] 1.25 0.001] [near [dict get $result delta_max] 0.5 0.001]
} -result {1 1}

test two-port-stable {K and |delta| of a typed stable two-port} -body {
    lassign [measure::stability {0.3 0.4} {0.05 -0.02} {-1.5 2.0} {0.1 -0.6}] k delta
    list [near $k 2.02751 1e-4] [near $delta 0.407339 1e-5]
} -result {1 1}

test two-port-unstable {K below 1 of a typed two-port with more feedback} -body {
    lassign [measure::stability {0.3 0.4} {0.2 -0.1} {-1.5 2.0} {0.1 -0.6}] k delta
    list [near $k 0.888166 1e-4] [near $delta 0.782943 1e-5]
} -result {1 1}

test two-port-swapped {swapping S12 and S22 changes K, so the ports are not confused} -body {
    lassign [measure::stability {0.3 0.4} {0.1 -0.6} {-1.5 2.0} {0.05 -0.02}] k delta
    near $k 2.02751 1e-3
} -result 0

test pad-noise-290 {a half-power pad at 290 K has NF 3.01 dB} -body {
    set ::env(SIGNOFF_TEMP) 16.85
    set result [figures noise [staged [list [file join $scratch noise_290k.dat] noise.dat]]]
    near [dict get $result nf_max_db] 3.0103 0.005
} -result 1

test pad-noise-358 {at 358.15 K the same pad reads 10 log10(1 + 358.15/290) = 3.49 dB} -body {
    set ::env(SIGNOFF_TEMP) 85
    set result [figures noise [staged [list [file join $scratch noise_358k.dat] noise.dat]]]
    near [dict get $result nf_max_db] 3.4928 0.005
} -result 1

test noise-wrong-temperature {the 358 K run read as 290 K is caught as too noisy} -body {
    set ::env(SIGNOFF_TEMP) 16.85
    set result [figures noise [staged [list [file join $scratch noise_358k.dat] noise.dat]]]
    near [dict get $result nf_max_db] 3.4928 0.005
} -result 0

test noise-below-source {noise below the source's own fails} -body {
    measure::noise_figure_db 1e-10 27 50
} -returnCodes error -match glob -result {noise below the source's own*}

test highpass-transfer {series 100 fF into 50 ohm reads -16.18 dB at 5 GHz} -body {
    set result [figures esd [staged [list [file join $scratch esd.dat] esd.dat]]]
    near [dict get $result transfer_max_db] -16.1835 0.01
} -result 1

test highpass-pad {a 1 nH shunt behind 50 ohm holds the pad to -4.94 dB of the source at 5 GHz} -body {
    set result [figures esd [staged [list [file join $scratch esd.dat] esd.dat]]]
    near [dict get $result pad_voltage_max_db] -4.9378 0.01
} -result 1

test loop-one-pole {a one-pole loop of 100 has 90.57 degrees of margin} -body {
    set result [figures refloop [staged [list [file join $scratch one_pole.dat] refloop.dat]]]
    near [dict get $result phase_margin_deg] 90.573 0.2
} -result 1

test loop-two-pole {poles at 1 kHz and 100 kHz with 100 at dc give 52.56 degrees} -body {
    set result [figures refloop [staged [list [file join $scratch two_pole.dat] refloop.dat]]]
    near [dict get $result phase_margin_deg] 52.558 0.3
} -result 1

test chain-gain {a gain of 4 from a matched 50 ohm input into 100 ohm reads 9.03 dB} -body {
    set result [figures chain [staged [list [file join $scratch chain.dat] chain.dat]]]
    near [dict get $result gain_db] 9.0309 0.02
} -result 1

test chain-power {2.0 V into 200 ohm and 1.2 V into 1.2 kohm draw 21.2 mW} -body {
    set result [figures chain [staged [list [file join $scratch chain.dat] chain.dat]]]
    list [near [dict get $result power_mw] 21.2 0.01] [near [dict get $result tone_delay_ns] 200 0.5]
} -result {1 1}

test cal-edges {reset at 100 ns and calib_done at 1.7 us with 20 ns clocks give 80 cycles} -body {
    set result [figures cal [staged [list [file join $cases cal_edges.dat] cal.dat]]]
    list [near [dict get $result calib_cycles] 80.0 0.01] [near [dict get $result ic_error_pct] 2.0 0.001] [dict get $result code]
} -result {1 1 37}

test cal-settling {ic1 is read once rep_c has come back from its dip after calib_done} -body {
    set result [figures cal [staged [list [file join $cases cal_edges.dat] cal.dat]]]
    list [dict get $result rep_c_min_v] [near [dict get $result settle_ns] 100.0 0.01]
} -result {1.6 1}

# the typed edges with the values of rst_n and calib_done exchanged
proc swapped_edges {} {
    global cases scratch
    set channel [open [file join $cases cal_edges.dat] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        lappend result [join [lreplace $words 2 3 [lindex $words 3] [lindex $words 2]] " "]
    }
    makeFile [join $result "\n"] cal_swapped.dat $scratch
}

test cal-swapped {calib_done before reset release is no calibration} -body {
    figures cal [staged [list [swapped_edges] cal.dat]]
} -returnCodes error -match glob -result {no rise*}

test rsense-rise {rsense's rise read 30 ns before calib_done, between its last two samples} -body {
    dict get [figures rsense_rise [staged [list [file join $cases cal_edges.dat] cal.dat]]] rsense_rise_k
} -result 3.5

# the typed edges with rsense's column replaced, or dropped
proc edges_with_rise {value} {
    global cases scratch
    set channel [open [file join $cases cal_edges.dat] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend result [join [lreplace [regexp -all -inline {\S+} $line] end end {*}$value] " "]
    }
    if {$value eq ""} {
        lset result 0 [join [lrange [regexp -all -inline {\S+} [lindex $result 0]] 0 end-1] " "]
    }
    makeFile [join $result "\n"] cal_rise.dat $scratch
}

test rsense-rise-off {a thermal network that never reached rsense fails} -body {
    figures rsense_rise [staged [list [edges_with_rise 0] cal.dat]]
} -returnCodes error -match glob -result {*thermal network is off*}

test rsense-rise-negative {a cooler rsense fails} -body {
    figures rsense_rise [staged [list [edges_with_rise -3.5] cal.dat]]
} -returnCodes error -match glob -result {temperature rise of rsense -3.5 K*}

test rsense-rise-missing {a run without rsense's column fails} -body {
    figures rsense_rise [staged [list [edges_with_rise {}] cal.dat]]
} -returnCodes error -match glob -result {no column rsense_rise*}

test rsense-rise-garbled {an unread rise fails} -body {
    post::checked_rise nan
} -returnCodes error -match glob -result {unread temperature rise*}

set por_files {}
foreach ramp {fast slow} {
    foreach order {together vcc_first vddl_first vref_with_rails vref_late} {
        lappend por_files [file join $cases por por_${ramp}_${order}.dat] por_${ramp}_${order}.dat
    }
}

test por-lowest {the lowest rail at release over five orders, lowest first, middle and last} -body {
    set result [figures por [staged $por_files]]
    list [dict get $result vcc_release_fast_v] [dict get $result vddl_release_fast_v] \
        [dict get $result vcc_release_slow_v] [dict get $result vddl_release_slow_v]
} -result {1.8 1.02 1.77 1.01}

test por-late-reference {the lowest reference at release, from the last order of the slow ramp} -body {
    dict get [figures por [staged $por_files]] vref_release_v
} -result 1.08

test por-reference-column {a run without the reference's column fails} -body {
    set stripped {}
    foreach {path name} $por_files {
        set channel [open $path r]
        set lines [lmap line [split [string trim [read $channel]] "\n"] {join [lrange [regexp -all -inline {\S+} $line] 0 3] " "}]
        close $channel
        lappend stripped [makeFile [join $lines "\n"] $name $scratch] $name
    }
    figures por [staged $stripped]
} -returnCodes error -match glob -result {*v(vref)*}

test por-missing-order {a missing order fails} -body {
    figures por [staged [lrange $por_files 0 end-2]]
} -returnCodes error -match glob -result {missing data file*}

# the reset with mismatch: a ramp case and a high case, staged under the
# names that benches/startup.tcl writes
proc startup_stage {ramp high} {
    global cases
    set files {}
    if {$ramp ne ""} {
        lappend files [file join $cases startup $ramp] startup_ramp.dat
    }
    if {$high ne ""} {
        lappend files [file join $cases startup $high] startup_high.dat
    }
    staged $files
}

test startup-once {one release: one edge, the rails at it, and the release on the high ramp} -body {
    set result [figures startup [startup_stage ramp_once.dat high.dat]]
    list [dict get $result reset_edges] \
        [near [dict get $result vcc_release_v] 1.808 1e-4] \
        [near [dict get $result vddl_release_v] 1.0845 1e-4] \
        [near [dict get $result vcc_release_high_v] 1.8485 1e-4]
} -result {1 1 1 1}

test startup-low-logic-rail {rst_n that follows vddl below 0.3 V is not an edge} -body {
    dict get [figures startup [startup_stage ramp_once.dat high.dat]] reset_edges
} -result 1

test startup-never {a reset that never releases gives no edge and no release rails} -body {
    set result [figures startup [startup_stage ramp_never.dat high.dat]]
    list [dict get $result reset_edges] [dict exists $result vcc_release_v] [dict exists $result vddl_release_v]
} -result {0 0 0}

test startup-reasserted {a release that falls again is two edges, with the rails of the first rise} -body {
    set result [figures startup [startup_stage ramp_reasserted.dat high.dat]]
    list [dict get $result reset_edges] [near [dict get $result vcc_release_v] 1.711 1e-4]
} -result {2 1}

test startup-glitch {rst_n high above 0.3 V of vddl before the release counts, the release after it too, and the rails are read at the first rise} -body {
    set result [figures startup [startup_stage ramp_glitch.dat high.dat]]
    list [dict get $result reset_edges] [near [dict get $result vcc_release_v] 0.48676 1e-4]
} -result {3 1}

test startup-high-never {no release on the high ramp fails} -body {
    figures startup [startup_stage ramp_once.dat high_never.dat]
} -returnCodes error -match glob -result {no rise*}

test startup-missing-high {a missing high run fails} -body {
    figures startup [startup_stage ramp_once.dat ""]
} -returnCodes error -match glob -result {*startup_high.dat*}

test startup-missing-column {a run without rst_n's column fails} -body {
    set channel [open [file join $cases startup ramp_once.dat] r]
    set lines [lmap line [split [string trim [read $channel]] "\n"] {join [lreplace [regexp -all -inline {\S+} $line] 3 3] " "}]
    close $channel
    set stripped [makeFile [join $lines "\n"] startup_ramp_stripped.dat $scratch]
    figures startup [staged [list $stripped startup_ramp.dat [file join $cases startup high.dat] startup_high.dat]]
} -returnCodes error -match glob -result {*v(rst_n)*}

test worst-both-orders {worst of unequal values in either order} -body {
    list [measure::worst max {1 2}] [measure::worst max {2 1}] [measure::worst min {1 2}] [measure::worst min {2 1}]
} -result {2 2 1 1}

test worst-empty {no values have no worst} -body {
    measure::worst max {}
} -returnCodes error -result {no values to take the max of}

test crossing-direction {a rising edge is not found as a falling one} -body {
    set times {0 1 2 3}
    set values {0 0 1 1}
    list [measure::crossing $times $values 0.5 rise] [catch {measure::crossing $times $values 0.5 fall}]
} -result {1.5 1}

test crossing-after-start {the next edge after a start that falls between two samples} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0 1 1 0 0 1}
    measure::crossing $times $values 0.5 rise [measure::crossing $times $values 0.5 rise]
} -result 5.5

test tone-amplitude {a 0.5 V tone on an offset is read as 0.5 V} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set time [expr {$i * 0.25e-12}]
        lappend times $time
        lappend values [expr {0.3 + 0.5 * sin(2 * 3.14159265358979 * 60.5e9 * $time + 0.4)}]
    }
    near [measure::tone_amplitude $times $values 60.5e9 0 100e-12] 0.5 1e-6
} -result 1

test mean-window {the mean of a ramp over a window} -body {
    near [measure::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
} -result 1

test table-missing {a missing data file fails} -body {
    measure::read_table [file join $scratch no_such.dat]
} -returnCodes error -match glob -result {missing data file*}

test table-garbled {a value that is no number fails} -body {
    set path [makeFile " frequency v(a)\n 1e9 0.5\n 2e9 nan?\n" garbled.dat $scratch]
    measure::read_table $path
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test table-short-row {a row with a value missing fails} -body {
    set path [makeFile " frequency v(a) v(b)\n 1e9 0.5 0.2\n 2e9 0.4\n" short.dat $scratch]
    measure::read_table $path
} -returnCodes error -match glob -result {*line 3: 2 values for 3 columns}

test table-empty {a header alone fails} -body {
    set path [makeFile " frequency v(a)\n" empty.dat $scratch]
    measure::read_table $path
} -returnCodes error -match glob -result {no data in*}

test column-missing {a column the bench did not write fails} -body {
    set path [makeFile " frequency v(a)\n 1e9 0.5\n" one.dat $scratch]
    measure::column [measure::read_table $path] v(b)
} -returnCodes error -match glob -result {no column v(b)*}

cleanupTests
