#!/usr/bin/env tclsh
# usage: tclsh scripts/post.tcl BENCH [RUN_FOLDER]

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {
    variable folder .
    variable band_low 57e9
    variable band_high 64e9
}

proc post::table {name} {
    variable folder
    measure::read_table [file join $folder $name]
}

proc post::temperature {} {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    return $::env(SIGNOFF_TEMP)
}

proc post::sparam {} {
    variable band_low
    variable band_high
    set data [table sparam.dat]
    set frequencies [measure::column $data frequency]
    set s11 [measure::complex_column $data s_1_1]
    set s21 [measure::complex_column $data s_2_1]
    set s12 [measure::complex_column $data s_1_2]
    set s22 [measure::complex_column $data s_2_2]

    set s21_db {}
    set s11_db {}
    set k_values {}
    set delta_values {}
    foreach a $s11 b $s21 c $s12 d $s22 {
        lappend s21_db [measure::db20 [measure::cabs $b]]
        lappend s11_db [measure::db20 [measure::cabs $a]]
        lassign [measure::stability $a $c $b $d] k delta
        lappend k_values $k
        lappend delta_values $delta
    }
    measure::report s21_min_db [measure::worst min [measure::in_band $frequencies $s21_db $band_low $band_high]]
    measure::report s11_max_db [measure::worst max [measure::in_band $frequencies $s11_db $band_low $band_high]]
    measure::report k_min [measure::worst min [measure::in_band $frequencies $k_values 1e9 120e9]]
    measure::report delta_max [measure::worst max [measure::in_band $frequencies $delta_values 1e9 120e9]]
    measure::report s21_centre_db [lindex [measure::in_band $frequencies $s21_db 60.5e9 60.5e9] 0]
}

proc post::noise {} {
    variable band_low
    variable band_high
    set data [table noise.dat]
    set figures {}
    foreach inoise [measure::column $data inoise_spectrum] {
        lappend figures [measure::noise_figure_db $inoise [temperature] 50.0]
    }
    set frequencies [measure::column $data frequency]
    measure::report nf_max_db [measure::worst max [measure::in_band $frequencies $figures $band_low $band_high]]
}

# pad to first base, and the pad against the source's open-circuit voltage,
# which the coupler's lines hold near ground below the band
proc post::esd {} {
    set data [table esd.dat]
    set frequencies [measure::column $data frequency]
    set transfer {}
    set pad {}
    foreach base [measure::complex_column $data v(xa.b1)] node [measure::complex_column $data v(rf_in)] source [measure::complex_column $data v(source)] {
        lappend transfer [measure::db20 [expr {[measure::cabs $base] / [measure::cabs $node]}]]
        lappend pad [measure::db20 [expr {[measure::cabs $node] / [measure::cabs $source]}]]
    }
    measure::report transfer_max_db [measure::worst max [measure::in_band $frequencies $transfer 10e6 5e9]]
    measure::report pad_voltage_max_db [measure::worst max [measure::in_band $frequencies $pad 10e6 5e9]]
}

proc post::coupler {} {
    set band [table coupler_band.dat]
    set loss {}
    foreach s21 [measure::complex_column $band s_2_1] {
        lappend loss [expr {-[measure::db20 [measure::cabs $s21]]}]
    }
    measure::report insertion_loss_db [lindex [measure::in_band [measure::column $band frequency] $loss 60.5e9 60.5e9] 0]

    set low [table coupler_low.dat]
    set transfer {}
    foreach s21 [measure::complex_column $low s_2_1] {
        lappend transfer [measure::db20 [measure::cabs $s21]]
    }
    measure::report rejection_db [measure::worst max [measure::in_band [measure::column $low frequency] $transfer 10e6 5e9]]
}

proc post::refloop {} {
    set data [table refloop.dat]
    measure::report phase_margin_deg [measure::phase_margin_deg [measure::column $data frequency] [measure::complex_column $data loop_gain]]
}

proc post::mirrorloop {} {
    set data [table mirrorloop.dat]
    measure::report mirror_margin_deg [measure::phase_margin_deg [measure::column $data frequency] [measure::complex_column $data mirror_loop_gain]]
}

# clock period from the last two rising edges before the given time
proc post::clock_period {times clock level before} {
    set edges {}
    set start -1e30
    while {1} {
        if {[catch {measure::crossing $times $clock $level rise $start} edge] || $edge > $before} break
        lappend edges $edge
        set start $edge
    }
    if {[llength $edges] < 2} {
        error "fewer than two clock edges before $before"
    }
    expr {[lindex $edges end] - [lindex $edges end-1]}
}

# the trim's times in a cal bench table: the logic's half-rail level, reset
# release, calib_done and the clock period
proc post::trim_edges {data} {
    set times [measure::column $data time]
    set level [expr {0.5 * [lindex [measure::column $data v(vddl)] end]}]
    set reset [measure::crossing $times [measure::column $data rst_n] $level rise]
    set done [measure::crossing $times [measure::column $data v(calib_done)] $level rise $reset]
    list $times $level $reset $done [clock_period $times [measure::column $data v(clk)] $level $done]
}

proc post::cal {} {
    set data [table cal.dat]
    lassign [trim_edges $data] times level reset done period
    measure::report calib_cycles [expr {($done - $reset) / $period}]

    set rep_c [measure::column $data rep_c]
    set collector [measure::column $data ic1]
    set at [settled $times $rep_c $collector $done]
    set current [measure::value_at $times $collector $at]
    set target [measure::value_at $times [measure::column $data i_target] $at]
    if {$target <= 0} {
        error "target current $target"
    }
    measure::report ic_error_pct [expr {100.0 * abs($current - $target) / $target}]
    measure::report ic1_ma [expr {1e3 * $current}]
    measure::report target_ma [expr {1e3 * $target}]
    measure::report settle_ns [expr {1e9 * ($at - $done)}]

    set lowest {}
    foreach time $times value $rep_c {
        if {$time >= $done} {
            lappend lowest $value
        }
    }
    measure::report rep_c_min_v [measure::worst min $lowest]
    measure::report replica_vce_v [measure::value_at $times [measure::column $data replica_vce] $at]
    set code [code_at $data $times $level $at]
    measure::report code $code
    return $code
}

# the first time after calib_done from which rep_c stays within 1 mV and ic1
# within 0.05% of their final values
proc post::settled {times rep_c collector done} {
    set end [lindex $times end]
    set final_rep_c [lindex $rep_c end]
    set final_collector [lindex $collector end]
    set at $done
    set moving 0
    foreach time $times voltage $rep_c current $collector {
        if {$time < $done} {
            continue
        }
        if {abs($voltage - $final_rep_c) > 1e-3 || abs($current - $final_collector) > 5e-4 * abs($final_collector)} {
            set moving 1
        } elseif {$moving} {
            set at $time
            set moving 0
        }
    }
    if {$at > $end - 100e-9} {
        error "rep_c and ic1 settle [expr {1e9 * ($at - $done)}] ns after calib_done, within 100 ns of the end"
    }
    return $at
}

# rsense's temperature rise at the end of the search's last decision, half a
# clock period before cal_en falls
proc post::rsense_rise {} {
    set data [table cal.dat]
    lassign [trim_edges $data] times level reset done period
    set rise [measure::value_at $times [measure::column $data rsense_rise] [expr {$done - 1.5 * $period}]]
    measure::report rsense_rise_k [checked_rise $rise]
}

# a rise of zero means that the thermal network never reached rsense
proc post::checked_rise {value} {
    if {![string is double -strict $value] || $value != $value} {
        error "unread temperature rise of rsense: '$value'"
    }
    if {!($value > 0 && $value <= 50)} {
        error "temperature rise of rsense $value K, so its thermal network is off or wrong"
    }
    return $value
}

proc post::code_at {data times level at} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        if {[measure::value_at $times [measure::column $data v(code_out$bit)] $at] > $level} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

proc post::chain {} {
    set data [table chain.dat]
    set times [measure::column $data time]
    set level [expr {0.5 * [lindex [measure::column $data v(vddl)] end]}]
    set done [measure::crossing $times [measure::column $data v(calib_done)] $level rise]
    set tone [measure::column $data v(tone)]
    set magnitude [lmap value $tone {expr {abs($value)}}]
    set peak [measure::worst max $magnitude]
    if {$peak == 0} {
        error "no tone"
    }
    set start [measure::crossing $times $magnitude [expr {0.01 * $peak}] rise]
    if {$start < $done + 100e-9} {
        error "tone starts [expr {($start - $done) * 1e9}] ns after calib_done, under 100 ns"
    }
    set end [lindex $times end]
    if {$end - $start < 2e-9} {
        error "tone lasts [expr {($end - $start) * 1e9}] ns, under 2 ns"
    }
    set source [measure::tone_amplitude $times $tone 60.5e9 [expr {$end - 1e-9}] $end]
    set output [measure::tone_amplitude $times [measure::column $data v(rf_out)] 60.5e9 [expr {$end - 1e-9}] $end]
    measure::report gain_db [expr {10.0 * log10(($output ** 2 / 200.0) / ($source ** 2 / 400.0))}]

    set power {}
    foreach vcc [measure::column $data v(vcc_s)] icc [measure::column $data i(vcc)] vddl [measure::column $data v(vddl_s)] idd [measure::column $data i(vdl)] {
        lappend power [expr {-($vcc * $icc + $vddl * $idd)}]
    }
    measure::report power_mw [expr {1e3 * [measure::mean $times $power [expr {$start - 100e-9}] $start]}]
    measure::report tone_delay_ns [expr {1e9 * ($start - $done)}]
}

# lowest rail at reset release over every order of one ramp, and the
# lowest reference over both ramps
proc post::por {} {
    set lowest_vref {}
    foreach ramp {fast slow} {
        set lowest_vcc {}
        set lowest_vddl {}
        foreach order {together vcc_first vddl_first vref_with_rails vref_late} {
            set data [table por_${ramp}_${order}.dat]
            lassign [release $data] vcc vddl vref
            lappend lowest_vcc $vcc
            lappend lowest_vddl $vddl
            lappend lowest_vref $vref
        }
        measure::report vcc_release_${ramp}_v [measure::worst min $lowest_vcc]
        measure::report vddl_release_${ramp}_v [measure::worst min $lowest_vddl]
    }
    measure::report vref_release_v [measure::worst min $lowest_vref]
}

# rails and reference at the first time rst_n rises through half of vddl,
# once vddl is above 0.3 V
proc post::release {data} {
    set times [measure::column $data time]
    set vddl [measure::column $data v(vddl)]
    set margin {}
    foreach reset [measure::column $data v(rst_n)] logic $vddl {
        lappend margin [expr {$logic < 0.3 ? -1.0 : $reset - 0.5 * $logic}]
    }
    set at [measure::crossing $times $margin 0.0 rise]
    lmap name {v(vcc) v(vddl) v(vref)} {
        measure::value_at $times [measure::column $data $name] $at
    }
}

# the power-on reset with mismatch (benches/startup.tcl): the edges of rst_n
# on the ramp to the corner's rails, where only its release may appear, and
# the rails at its first rise there and on vcc's ramp past the range
proc post::startup {} {
    set ramp [table startup_ramp.dat]
    set edges [reset_edges $ramp]
    measure::report reset_edges $edges
    if {$edges > 0} {
        lassign [release $ramp] vcc vddl
        measure::report vcc_release_v $vcc
        measure::report vddl_release_v $vddl
    }
    measure::report vcc_release_high_v [lindex [release [table startup_high.dat]] 0]
}

# how many times rst_n crosses half of vddl, either way, once vddl is above
# 0.3 V
proc post::reset_edges {data} {
    set edges 0
    set previous {}
    foreach reset [measure::column $data v(rst_n)] logic [measure::column $data v(vddl)] {
        set high [expr {$logic >= 0.3 && $reset >= 0.5 * $logic}]
        if {$previous ne {} && $high != $previous} {
            incr edges
        }
        set previous $high
    }
    return $edges
}

proc post::text {name} {
    variable folder
    measure::read_text [file join $folder $name]
}

# highest voltage across two terminals of an sg13_lv device in the comparator
# and clock buffer, with the devices taken from the run's own netlist
proc post::trip {} {
    set devices [measure::placed_devices [text run.sp] [text cells.spice] {sg13_lv_nmos sg13_lv_pmos} {comparator clock_buffer}]
    lassign [measure::terminal_stress [table stress.dat] $devices] volts device pair time
    measure::report lv_stress_max_v $volts
    puts $measure::output [format "lv_stress_worst: %s %s at %.4f ns, %d devices" $device $pair [expr {1e9 * $time}] [llength $devices]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/post.tcl BENCH \[RUN_FOLDER\]"
        exit 2
    }
    set bench [lindex $argv 0]
    if {[llength $argv] == 2} {
        set post::folder [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set post::folder $env(SIGNOFF_DIR)
    }
    if {[info commands post::$bench] eq ""} {
        puts stderr "no bench $bench"
        exit 2
    }
    if {[catch {post::$bench} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
