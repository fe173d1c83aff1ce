# figures of the hbm and cdm discharge benches, from their waveform table

source [file join [file dirname [info script]] measure.tcl]

namespace eval esd {
    # the tester's edge, from the discharge's start
    variable edge_window 1e-9
    # near the current's peak: where the tester's current is within this share of its peak
    variable peak_share 0.9
    variable columns {time pad_v base_v emitter_v iso_v tester_a rf_in_port_a thru_port_a cpl_port_a iso_port_a}
}

# highest and lowest value over [from, to], each with its time
proc esd::extremes {times values from to} {
    set high {}
    set low {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$high eq {} || $value > [lindex $high 0]} {
            set high [list $value $time]
        }
        if {$low eq {} || $value < [lindex $low 0]} {
            set low [list $value $time]
        }
    }
    if {$high eq {}} {
        error "no sample between $from and $to s"
    }
    concat $high $low
}

# the extreme of larger magnitude, with its sign and time
proc esd::peak {times values {from -1e30} {to 1e30}} {
    lassign [extremes $times $values $from $to] high high_time low low_time
    if {abs($low) > abs($high)} {
        return [list $low $low_time]
    }
    list $high $high_time
}

# the span around the current's peak in which its magnitude stays within the
# given share of the peak
proc esd::peak_span {times current share} {
    set index 0
    set top 0.0
    set count [llength $current]
    for {set sample 0} {$sample < $count} {incr sample} {
        if {abs([lindex $current $sample]) > $top} {
            set top [expr {abs([lindex $current $sample])}]
            set index $sample
        }
    }
    if {$top <= 0} {
        error "the tester's current never leaves zero"
    }
    set level [expr {$share * $top}]
    set first $index
    while {$first > 0 && abs([lindex $current [expr {$first - 1}]]) >= $level} {
        incr first -1
    }
    set last $index
    while {$last < $count - 1 && abs([lindex $current [expr {$last + 1}]]) >= $level} {
        incr last
    }
    list [lindex $times $first] [lindex $times $last]
}

# every figure of one run, as name value pairs; voltages against the first
# sample, the operating point, where the bias matters
proc esd::figures {table} {
    variable edge_window
    variable peak_share
    variable columns
    foreach name $columns {
        set $name [measure::column $table $name]
    }
    if {[llength $time] < 3} {
        error "only [llength $time] samples in the waveform"
    }
    set vbe [lmap base $base_v emitter $emitter_v {expr {$base - $emitter}}]
    set figures {}

    lassign [peak $time $tester_a] value at
    lappend figures tester_peak_a $value tester_peak_ns [expr {$at * 1e9}]
    lassign [peak $time $pad_v] value at
    lappend figures pad_peak_v $value pad_peak_ns [expr {$at * 1e9}]

    set base_bias [lindex $base_v 0]
    lassign [extremes $time $base_v -1e30 1e30] high high_at low low_at
    lappend figures base_bias_v $base_bias base_rise_v [expr {$high - $base_bias}] base_fall_v [expr {$low - $base_bias}]
    set vbe_bias [lindex $vbe 0]
    lassign [extremes $time $vbe -1e30 1e30] high high_at low low_at
    lappend figures vbe_bias_v $vbe_bias vbe_rise_v [expr {$high - $vbe_bias}] vbe_rise_ns [expr {$high_at * 1e9}] \
        vbe_fall_v [expr {$low - $vbe_bias}] vbe_fall_ns [expr {$low_at * 1e9}]

    set start [lindex $time 0]
    lassign [peak $time $iso_v $start [expr {$start + $edge_window}]] value at
    lappend figures iso_edge_v $value iso_edge_ns [expr {$at * 1e9}]
    lassign [peak_span $time $tester_a $peak_share] from to
    lassign [peak $time $iso_v $from $to] value at
    lappend figures iso_near_peak_v $value iso_near_peak_ns [expr {$at * 1e9}]

    foreach name {rf_in_port thru_port cpl_port iso_port} {
        lassign [peak $time [set ${name}_a]] value at
        lappend figures ${name}_peak_a $value ${name}_peak_ns [expr {$at * 1e9}]
    }
    return $figures
}
