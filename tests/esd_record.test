package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts esd_record.tcl]

proc case_path {name} {
    file join [file dirname [file normalize [info script]]] cases esd_record $name
}

proc case {name} {
    measure::read_text [case_path $name]
}

proc rounded {pairs} {
    lmap {name value} $pairs {list $name [format %.6g $value]}
}

test figures-known {every figure of a known waveform, the pad's negative peak larger than its positive one} -body {
    set figures [esd::figures [measure::read_table [case_path wave.dat]]]
    set result {}
    foreach name {tester_peak_a tester_peak_ns pad_peak_v pad_peak_ns base_bias_v base_rise_v base_fall_v vbe_bias_v vbe_rise_v vbe_rise_ns vbe_fall_v vbe_fall_ns cpl_port_peak_a cpl_port_peak_ns thru_port_peak_a} {
        lappend result $name [format %.6g [dict get $figures $name]]
    }
    set result
} -result {tester_peak_a 1 tester_peak_ns 12 pad_peak_v -0.8 pad_peak_ns 10 base_bias_v 1 base_rise_v 0.2 base_fall_v -0.3 vbe_bias_v 0.8 vbe_rise_v 0.2 vbe_rise_ns 5 vbe_fall_v -0.2 vbe_fall_ns 12 cpl_port_peak_a -0.002 cpl_port_peak_ns 5 thru_port_peak_a 0.9}

test figures-windows {the isolated port over the first ns and near the current's peak, a larger value outside both} -body {
    set figures [esd::figures [measure::read_table [case_path wave.dat]]]
    lmap name {iso_edge_v iso_edge_ns iso_near_peak_v iso_near_peak_ns} {format %.6g [dict get $figures $name]}
} -result {-0.3 0.5 0.2 12}

test peak-negative-first {a larger negative extreme before a smaller positive one} -body {
    esd::peak {0 1 2 3} {0 -2.0 1.5 0}
} -result {-2.0 1}

test peak-positive-last {a larger positive extreme after a smaller negative one} -body {
    esd::peak {0 1 2 3} {0 -1.5 2.0 0}
} -result {2.0 2}

test window-inside {a spike inside the edge window is its peak} -body {
    esd::peak {0 0.5e-9 2e-9 3e-9} {0 0.3 -0.9 0} 0 $esd::edge_window
} -result {0.3 0.5e-9}

test window-outside {a spike just past the edge window is not} -body {
    esd::peak {0 0.5e-9 1.001e-9 3e-9} {0 0.3 -0.9 0} 0 $esd::edge_window
} -result {0.3 0.5e-9}

test window-empty {a window with no sample fails} -body {
    esd::peak {0 2e-9} {0 1} 0.5e-9 1e-9
} -returnCodes error -result {no sample between 0.5e-9 and 1e-9 s}

test peak-span {the span in which the current stays within 90% of its peak} -body {
    esd::peak_span {0 1 2 3 4 5} {0 0.5 0.95 1.0 0.91 0.3} 0.9
} -result {2 4}

test figures-missing {a missing waveform fails and names the file} -body {
    esd::figures [measure::read_table [case_path no_such.dat]]
} -returnCodes error -match glob -result {missing data file *no_such.dat}

test figures-garbled {a garbled line fails with its line number} -body {
    esd::figures [measure::read_table [case_path garbled.dat]]
} -returnCodes error -match glob -result {*garbled.dat line 4: '0.x1' is not a number}

test figures-column {a waveform without the isolated port's column fails} -body {
    esd::figures [dict remove [measure::read_table [case_path wave.dat]] iso_v]
} -returnCodes error -match glob -result {no column iso_v *}

test run-finished {a run that printed every figure finished} -body {
    lassign [esd::run_figures hbm_off tt [case hbm_off_finished.txt] 0] finished figures reason
    list $finished [dict get $figures pad_peak_v] [dict size $figures]
} -result {1 0.67625 24}

test run-crashed {a run whose command failed did not run, and says why} -body {
    lassign [esd::run_figures cdm_off slow [case cdm_off_crashed.txt] 1] finished figures reason
    list $finished $figures [string match "*Timestep too small*" $reason]
} -result {0 {} 1}

test run-nan {a figure that is not a number means the run did not finish} -body {
    lassign [esd::run_figures hbm_on tt [case hbm_on_nan.txt] 0] finished figures reason
    list $finished $reason
} -result {0 {pad_peak_v is nan}}

test run-no-code {a biased run that printed no code did not finish} -body {
    set output [string map {hbm_off hbm_on} [case hbm_off_finished.txt]]
    lrange [esd::run_figures hbm_on tt $output 0] 2 2
} -result {{no code}}

test run-noise-missed {the noise run's missed row exits 1, and the run still finished} -body {
    lassign [esd::run_figures noise slow [case noise_missed.txt] 1] finished figures
    list $finished [dict get $figures nf_max_db]
} -result {1 7.8793}

test run-missing-log {a run whose log is missing did not run} -body {
    set esd::folder [file join [tcltest::configure -tmpdir] no_esd_record]
    lindex [esd::read_run hbm_off tt 27] 0
} -result 0

test record-unfinished {an unfinished run stands in the record as such, never as a zero} -body {
    set runs [dict create]
    foreach {bench corner temperature} $esd::plan {
        dict set runs $bench,$corner,$temperature [esd::run_figures hbm_off tt [case hbm_off_finished.txt] 0]
    }
    dict set runs noise,slow,85 [esd::run_figures noise slow [case noise_missed.txt] 1]
    dict set runs noise_secondary,slow,85 {0 {} {no output}}
    dict set runs cdm_off,slow,-40 [esd::run_figures cdm_off slow [case cdm_off_crashed.txt] 1]
    set esd::folder [file join [tcltest::configure -tmpdir] no_esd_record]
    set record [file join [tcltest::configure -tmpdir] esd_record.md]
    set unfinished [esd::write_record $record $runs]
    set text [measure::read_text $record]
    set row [lsearch -inline [split $text "\n"] "| CDM-like 5 A | down | slow | -40 C |*"]
    list $unfinished [string match "*did not run (*Timestep too small*" $row] [regexp {\| 0 (V|mV|A|mA) } $row] \
        [string match "*| diode pair at b1 | slow | 85 C | | did not run (no output) |*" $text]
} -cleanup {
    file delete $record
} -result {2 1 0 1}

cleanupTests
