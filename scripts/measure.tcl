# figure computations shared by the benches' post-processors and their tests

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979
    variable output stdout
}

# a whole text file; a missing one fails
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# tables written by ngspice's wrdata with wr_singlescale and wr_vecnames;
# a complex vector takes two columns of the same name, real then imaginary
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "no data in $path"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set table [dict create]
    set seen [dict create]
    set keys {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            lappend keys "$name.imag"
        } else {
            dict set seen $name 1
            lappend keys $name
        }
    }
    foreach key $keys {
        dict set table $key {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "$path line $row: [llength $values] values for $columns columns"
        }
        foreach key $keys value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $key $value
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# complex numbers as {re im}
proc measure::complex_column {table name} {
    set result {}
    foreach re [column $table $name] im [column $table "$name.imag"] {
        lappend result [list $re $im]
    }
    return $result
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc measure::db20 {magnitude} {
    if {$magnitude <= 0} {
        error "20 log10 of $magnitude"
    }
    expr {20.0 * log10($magnitude)}
}

# worst of a list, by max or min; an empty list has no worst
proc measure::worst {kind values} {
    if {[llength $values] == 0} {
        error "no values to take the $kind of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$kind eq "max" ? $value > $result : $value < $result} {
            set result $value
        }
    }
    return $result
}

# the values of a column whose frequency lies in [low, high]
proc measure::in_band {frequencies values low high} {
    set result {}
    foreach frequency $frequencies value $values {
        if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            lappend result $value
        }
    }
    if {[llength $result] == 0} {
        error "no points between $low and $high Hz"
    }
    return $result
}

# rollett stability factor and |delta| of one frequency
proc measure::stability {s11 s12 s21 s22} {
    set delta [cabs [csub [cmul $s11 $s22] [cmul $s12 $s21]]]
    set product [expr {2.0 * [cabs $s12] * [cabs $s21]}]
    if {$product == 0} {
        error "S12 S21 is zero, so K is unbounded"
    }
    set k [expr {(1.0 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + $delta ** 2) / $product}]
    list $k $delta
}

# noise figure from the input-referred noise of a bench whose source
# resistor sits at the run's temperature
proc measure::noise_figure_db {inoise temperature source_ohm} {
    variable boltzmann
    set source [expr {4.0 * $boltzmann * (273.15 + $temperature) * $source_ohm}]
    set reference [expr {4.0 * $boltzmann * 290.0 * $source_ohm}]
    set factor [expr {1.0 + ($inoise ** 2 - $source) / $reference}]
    if {$factor <= 0} {
        error "noise below the source's own: factor $factor"
    }
    expr {10.0 * log10($factor)}
}

# first time after start at which a waveform crosses level in the given direction
proc measure::crossing {times values level direction {start -1e30}} {
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $start} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                if {$at > $start} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction through $level"
}

proc measure::value_at {times values at} {
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq {} || $time == $previous_time} {
                if {$time > $at} {
                    error "time $at is before the waveform starts"
                }
                return $value
            }
            return [expr {$previous_value + ($at - $previous_time) * ($value - $previous_value) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "time $at is after the waveform ends"
}

# trapezoidal mean over [from, to]
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set left_value [value_at [list $previous_time $time] [list $previous_value $value] $left]
                set right_value [value_at [list $previous_time $time] [list $previous_value $value] $right]
                set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "window $from to $to is not inside the waveform"
    }
    expr {$area / ($to - $from)}
}

# amplitude of the component at frequency, by least squares of
# offset, cosine and sine over the samples in [from, to]
proc measure::tone_amplitude {times values frequency from to} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set sums [lrepeat 9 0.0]
    set rhs [lrepeat 3 0.0]
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        incr count
        set basis [list 1.0 [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
        for {set row 0} {$row < 3} {incr row} {
            lset rhs $row [expr {[lindex $rhs $row] + [lindex $basis $row] * $value}]
            for {set col 0} {$col < 3} {incr col} {
                set index [expr {3 * $row + $col}]
                lset sums $index [expr {[lindex $sums $index] + [lindex $basis $row] * [lindex $basis $col]}]
            }
        }
    }
    if {$count < 8} {
        error "only $count samples between $from and $to"
    }
    set solution [solve3 $sums $rhs]
    expr {hypot([lindex $solution 1], [lindex $solution 2])}
}

proc measure::solve3 {matrix rhs} {
    set a {}
    for {set row 0} {$row < 3} {incr row} {
        lappend a [concat [lrange $matrix [expr {3 * $row}] [expr {3 * $row + 2}]] [lindex $rhs $row]]
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < 3} {incr row} {
            if {abs([lindex $a $row $pivot]) > abs([lindex $a $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $a $pivot]
        lset a $pivot [lindex $a $best]
        lset a $best $swap
        set diagonal [lindex $a $pivot $pivot]
        if {abs($diagonal) < 1e-300} {
            error "singular fit"
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $a $row $pivot] / $diagonal}]
            for {set col $pivot} {$col < 4} {incr col} {
                lset a $row $col [expr {[lindex $a $row $col] - $factor * [lindex $a $pivot $col]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < 3} {incr row} {
        lappend result [expr {[lindex $a $row 3] / [lindex $a $row $row]}]
    }
    return $result
}

# phase margin of a loop gain given as complex samples over rising frequency
proc measure::phase_margin_deg {frequencies gains} {
    variable pi
    set previous {}
    foreach frequency $frequencies gain $gains {
        set magnitude [cabs $gain]
        if {$previous ne {} && $previous_magnitude >= 1.0 && $magnitude < 1.0} {
            set fraction [expr {(log($previous_magnitude)) / (log($previous_magnitude) - log($magnitude))}]
            set phase_before [expr {atan2([lindex $previous 1], [lindex $previous 0])}]
            set phase_after [expr {atan2([lindex $gain 1], [lindex $gain 0])}]
            if {$phase_after - $phase_before > $pi} {
                set phase_after [expr {$phase_after - 2 * $pi}]
            } elseif {$phase_before - $phase_after > $pi} {
                set phase_after [expr {$phase_after + 2 * $pi}]
            }
            set phase [expr {$phase_before + $fraction * ($phase_after - $phase_before)}]
            set margin [expr {180.0 + $phase * 180.0 / $pi}]
            while {$margin > 180.0} {
                set margin [expr {$margin - 360.0}]
            }
            while {$margin <= -180.0} {
                set margin [expr {$margin + 360.0}]
            }
            return $margin
        }
        set previous $gain
        set previous_magnitude $magnitude
    }
    error "loop gain never falls through 1"
}

# figures printed the way the sign-off tool reads them
proc measure::report {name value} {
    variable output
    puts $output [format "%s = %.6g" $name $value]
}

# the logical lines of a spice text, lower case, with continuation lines
# joined and comments and control sections left out
proc measure::spice_lines {text} {
    set lines {}
    set control 0
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$line eq ".control"} {
            set control 1
            continue
        }
        if {$line eq ".endc"} {
            set control 0
            continue
        }
        if {$control} continue
        regsub {\s;.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing to continue: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the words of an instance line that are not parameters
proc measure::nodes_and_model {line} {
    lmap word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} continue
        set word
    }
}

# subcircuits of a netlist as a dict: name -> {ports lines}
proc measure::subckts {text} {
    set result [dict create]
    set name {}
    foreach line [spice_lines $text] {
        set words [nodes_and_model $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne {}} {
                    error "subcircuit [lindex $words 1] inside $name"
                }
                if {[llength $words] < 2} {
                    error "subcircuit with no name: $line"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set body {}
            }
            .ends {
                if {$name eq {}} {
                    error ".ends with no subcircuit open"
                }
                dict set result $name [list $ports $body]
                set name {}
            }
            default {
                if {$name ne {}} {
                    lappend body $line
                }
            }
        }
    }
    if {$name ne {}} {
        error "subcircuit $name has no .ends"
    }
    return $result
}

# every device of the given models under the deck's instances of the netlist's
# cells, as {path d g s b} with each terminal's vector, v(net) or 0 for ground;
# each cell in required must be placed at least once
proc measure::placed_devices {deck netlist models required} {
    set cells [subckts $netlist]
    set devices {}
    set placed {}
    foreach line [spice_lines $deck] {
        set words [nodes_and_model $line]
        if {[string index [lindex $words 0] 0] ne "x"} continue
        set cell [lindex $words end]
        if {![dict exists $cells $cell]} continue
        lappend placed $cell
        lappend devices {*}[cell_devices $cells $cell [lindex $words 0] [lrange $words 1 end-1] $models]
    }
    foreach cell $required {
        if {[lsearch -exact $placed $cell] < 0} {
            error "the deck places no $cell of the netlist"
        }
    }
    if {[llength $devices] == 0} {
        error "no device of [join $models {, }] under the deck's cells"
    }
    return $devices
}

proc measure::cell_devices {cells cell path nets models} {
    lassign [dict get $cells $cell] ports lines
    if {[llength $ports] != [llength $nets]} {
        error "$path: [llength $nets] nets for the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach line $lines {
        set words [nodes_and_model $line]
        if {[string index [lindex $words 0] 0] ne "x"} continue
        set model [lindex $words end]
        set inner [lmap node [lrange $words 1 end-1] {
            if {[dict exists $map $node]} {
                dict get $map $node
            } elseif {$node in {0 gnd}} {
                set node
            } else {
                set node "$path.$node"
            }
        }]
        if {[lsearch -exact $models $model] >= 0} {
            if {[llength $inner] != 4} {
                error "$path.[lindex $words 0]: [llength $inner] terminals for a $model, which has 4"
            }
            lappend devices [list "$path.[lindex $words 0]" {*}[lmap node $inner {net_vector $node}]]
        } elseif {[dict exists $cells $model]} {
            lappend devices {*}[cell_devices $cells $model "$path.[lindex $words 0]" $inner $models]
        }
    }
    return $devices
}

proc measure::net_vector {net} {
    expr {$net in {0 gnd} ? 0 : "v($net)"}
}

# the highest voltage across any two terminals of any device over a table's
# rows, as {volts device pair time}; terminals on one net count as zero
proc measure::terminal_stress {table devices} {
    set times [column $table time]
    set count [llength $times]
    set pairs [dict create]
    foreach device $devices {
        if {[llength $device] != 5} {
            error "a device is a name and four terminals, not '$device'"
        }
        lassign $device name d g s b
        foreach {label one other} [list d-s $d $s g-s $g $s g-d $g $d d-b $d $b s-b $s $b g-b $g $b] {
            if {$one eq $other} continue
            set key [lsort [list $one $other]]
            if {![dict exists $pairs $key]} {
                dict set pairs $key [list $name $label]
            }
        }
    }
    if {[dict size $pairs] == 0} {
        error "no two terminals of any device on different nets"
    }
    set worst -1.0
    foreach key [dict keys $pairs] {
        lassign $key one other
        set first [terminal_values $table $one $count]
        set second [terminal_values $table $other $count]
        set row 0
        foreach a $first c $second {
            set value [expr {abs($a - $c)}]
            if {$value > $worst} {
                set worst $value
                set at $row
                set where $key
            }
            incr row
        }
    }
    list $worst {*}[dict get $pairs $where] [lindex $times $at]
}

proc measure::terminal_values {table vector count} {
    if {$vector eq "0"} {
        return [lrepeat $count 0.0]
    }
    set values [column $table $vector]
    if {[llength $values] != $count} {
        error "$vector has [llength $values] values for $count times"
    }
    return $values
}
