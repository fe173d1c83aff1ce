#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl SPEC_FOLDER OUTPUT_FOLDER
#
# SPEC_FOLDER is the spec folder of a whole signoff run of signoff/gurwave.toml
# (build/signoff/gurwave/spec); the pictures are written as PNG by gnuplot

source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable runs {
        "tt, 27 C" tt_temp_27 27
        "slow, 85 C" slow_temp_85 85
        "fast, -40 C" fast_temp_-40 -40
    }
    variable cal_run tt_temp_85
    variable size "640,400"
}

proc plots::data_file {spec bench run name} {
    set path [file join $spec $bench $run $name]
    if {![file readable $path]} {
        error "missing $path: the plots need a whole signoff run"
    }
    return $path
}

proc plots::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# frequency in GHz against s21 and s11 in dB
proc plots::sparam_table {path} {
    set data [measure::read_table $path]
    set lines {}
    foreach frequency [measure::column $data frequency] \
        s21 [measure::complex_column $data s_2_1] s11 [measure::complex_column $data s_1_1] {
        lappend lines [format "%.4f %.4f %.4f" [expr {$frequency / 1e9}] \
            [measure::db20 [measure::cabs $s21]] [measure::db20 [measure::cabs $s11]]]
    }
    return $lines
}

proc plots::noise_table {path temperature} {
    set data [measure::read_table $path]
    set lines {}
    foreach frequency [measure::column $data frequency] inoise [measure::column $data inoise_spectrum] {
        lappend lines [format "%.4f %.4f" [expr {$frequency / 1e9}] \
            [measure::noise_figure_db $inoise $temperature 50.0]]
    }
    return $lines
}

# time in us against the trim code read from the pins and calib_done
proc plots::cal_table {path} {
    set data [measure::read_table $path]
    set level [expr {0.5 * [lindex [measure::column $data v(vddl)] end]}]
    set bits {}
    foreach bit {5 4 3 2 1 0} {
        lappend bits [measure::column $data v(code_out$bit)]
    }
    set lines {}
    set index 0
    foreach time [measure::column $data time] done [measure::column $data v(calib_done)] \
        current [measure::column $data ic1] target [measure::column $data i_target] {
        set code 0
        foreach column $bits {
            set code [expr {2 * $code + ([lindex $column $index] > $level)}]
        }
        lappend lines [format "%.5f %d %d %.5f %.5f" [expr {$time * 1e6}] $code \
            [expr {$done > $level}] [expr {$current * 1e3}] [expr {$target * 1e3}]]
        incr index
    }
    return $lines
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

proc plots::main {spec output} {
    variable runs
    variable cal_run
    variable size
    file mkdir $output
    set work [file join build plots]
    file mkdir $work

    set sparam_curves {}
    set s11_curves {}
    set noise_curves {}
    foreach {label run temperature} $runs {
        set table [file join $work sparam_$run.dat]
        write $table [sparam_table [data_file $spec sparam $run sparam.dat]]
        lappend sparam_curves "'$table' using 1:2 with lines lw 2 title '$label'"
        lappend s11_curves "'$table' using 1:3 with lines lw 2 title '$label'"
        set table [file join $work noise_$run.dat]
        write $table [noise_table [data_file $spec noise $run noise.dat] $temperature]
        lappend noise_curves "'$table' using 1:2 with linespoints lw 2 title '$label'"
    }
    set cal [file join $work cal_$cal_run.dat]
    write $cal [cal_table [data_file $spec cal $cal_run cal.dat]]

    set common [list "set terminal pngcairo size $size font ',10' noenhanced" "set grid" "set key bottom right"]
    gnuplot [join [list {*}$common \
        "set output '[file join $output s21.png]'" \
        "set xlabel 'frequency (GHz)'" "set ylabel 'S21 (dB)'" "set xrange \[40:80\]" \
        "set arrow from 57, graph 0 to 57, graph 1 nohead dt 2" \
        "set arrow from 64, graph 0 to 64, graph 1 nohead dt 2" \
        "plot [join $sparam_curves {, }], 10 with lines dt 3 lc rgb 'black' title 'limit'"] "\n"]
    gnuplot [join [list {*}$common \
        "set output '[file join $output s11.png]'" "set key top right" \
        "set xlabel 'frequency (GHz)'" "set ylabel 'S11 (dB)'" "set xrange \[40:80\]" \
        "set arrow from 57, graph 0 to 57, graph 1 nohead dt 2" \
        "set arrow from 64, graph 0 to 64, graph 1 nohead dt 2" \
        "plot [join $s11_curves {, }], -8 with lines dt 3 lc rgb 'black' title 'limit'"] "\n"]
    gnuplot [join [list {*}$common \
        "set output '[file join $output nf.png]'" "set key top left" \
        "set xlabel 'frequency (GHz)'" "set ylabel 'NF (dB)'" "set xrange \[57:64\]" \
        "plot [join $noise_curves {, }], 7.5 with lines dt 3 lc rgb 'black' title 'limit'"] "\n"]
    gnuplot [join [list {*}$common \
        "set output '[file join $output trim.png]'" "set key bottom right" \
        "set xlabel 'time (us)'" "set ylabel 'code'" "set y2label 'Ic1 (mA)'" \
        "set ytics nomirror" "set y2tics" "set yrange \[0:64\]" \
        "plot '$cal' using 1:2 with steps lw 2 title 'code', '$cal' using 1:(\$3 * 60) with steps lw 1 title 'calib_done (high at 60)', '$cal' using 1:4 axes x1y2 with lines title 'Ic1', '$cal' using 1:5 axes x1y2 with lines dt 2 title 'target'"] "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl SPEC_FOLDER OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
