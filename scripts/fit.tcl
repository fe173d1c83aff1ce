#!/usr/bin/env tclsh
# usage: tclsh scripts/fit.tcl SPARAM_FILE NOISE_FILE TEMPERATURE

source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    variable band_low 57e9
    variable band_high 64e9
    variable reference 50.0
    variable noise_frequency 60.5e9
    variable pi 3.14159265358979
    # reflections below -40 dB are weighted as -40 dB
    variable reflection_floor 0.01
}

# complex numbers as {re im}, beside measure's
proc fit::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc fit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc fit::inverse {a} {
    divide {1.0 0.0} $a
}

proc fit::finite {value} {
    expr {$value == $value && abs($value) < 1e300}
}

# model equations, the same as the verilog-a model's
proc fit::tank_admittance {omega conductance capacitance inductance} {
    list $conductance [expr {$omega * $capacitance - 1.0 / ($omega * $inductance)}]
}

proc fit::series_impedance {omega resistance inductance capacitance} {
    list $resistance [expr {$omega * $inductance - 1.0 / ($omega * $capacitance)}]
}

# port impedance of a series resistance, inductance and capacitance into a
# tank, as the list {series_resistance series_inductance series_capacitance
# conductance capacitance inductance}
proc fit::network_impedance {omega network} {
    add [series_impedance $omega {*}[lrange $network 0 2]] [inverse [tank_admittance $omega {*}[lrange $network 3 5]]]
}

proc fit::reflection {impedance} {
    variable reference
    divide [measure::csub $impedance [list $reference 0.0]] [add $impedance [list $reference 0.0]]
}

proc fit::impedance {reflection} {
    variable reference
    set numerator [add {1.0 0.0} $reflection]
    set denominator [measure::csub {1.0 0.0} $reflection]
    set ratio [divide $numerator $denominator]
    list [expr {$reference * [lindex $ratio 0]}] [expr {$reference * [lindex $ratio 1]}]
}

# s21 of the model between 50 ohm ports, from a source of 1 V behind 50 ohm;
# gain is {current_gain frequency quality}
proc fit::transfer {omega input gain output} {
    variable reference
    variable pi
    lassign $gain current_gain frequency quality
    set load [list $reference 0.0]

    set current [inverse [add $load [network_impedance $omega $input]]]
    set resonance [expr {2.0 * $pi * $frequency}]
    set detuning [expr {$quality * ($omega / $resonance - $resonance / $omega)}]
    set interstage [divide $current [list 1.0 $detuning]]

    set output_series [series_impedance $omega {*}[lrange $output 0 2]]
    set node [add [tank_admittance $omega {*}[lrange $output 3 5]] [inverse [add $output_series $load]]]
    set collector [divide [list [expr {-$current_gain * [lindex $interstage 0]}] [expr {-$current_gain * [lindex $interstage 1]}]] $node]
    set out [divide [measure::cmul $collector $load] [add $output_series $load]]
    list [expr {2.0 * [lindex $out 0]}] [expr {2.0 * [lindex $out 1]}]
}

proc fit::noise_figure_db {frequency flat rising} {
    variable reference
    variable noise_frequency
    expr {10.0 * log10(1.0 + ($flat + $rising * ($frequency / $noise_frequency) ** 2) / $reference)}
}

# dense linear solve by gaussian elimination with partial pivoting; matrix is
# a list of rows
proc fit::solve {matrix rhs} {
    set size [llength $rhs]
    set rows {}
    foreach row $matrix value $rhs {
        lappend rows [concat $row [list $value]]
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $pivot]) > abs([lindex $rows $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $best]
        lset rows $best $swap
        set diagonal [lindex $rows $pivot $pivot]
        if {abs($diagonal) < 1e-300} {
            error "singular system in the fit"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $rows $row $pivot] / $diagonal}]
            if {$factor == 0} continue
            for {set column $pivot} {$column <= $size} {incr column} {
                lset rows $row $column [expr {[lindex $rows $row $column] - $factor * [lindex $rows $pivot $column]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $rows $row $size] / [lindex $rows $row $row]}]
    }
    return $result
}

proc fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# cost of a trial, where a residual that can't be computed is infinite
proc fit::cost {residual parameters} {
    if {[catch {{*}$residual $parameters} values]} {
        return [list Inf {}]
    }
    set cost [sum_squares $values]
    if {![finite $cost]} {
        return [list Inf {}]
    }
    list $cost $values
}

# levenberg-marquardt on the logarithms of the parameters, so that each stays
# positive; residual is a command prefix that takes the parameter list
proc fit::least_squares {residual start {iterations 300}} {
    set parameters $start
    lassign [cost $residual $parameters] cost values
    if {$cost == Inf} {
        error "the fit's starting point gives no finite residual"
    }
    set size [llength $parameters]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # jacobian by forward differences
        set columns {}
        for {set index 0} {$index < $size} {incr index} {
            set shifted $parameters
            lset shifted $index [expr {[lindex $parameters $index] + 1e-6}]
            lassign [cost $residual $shifted] shifted_cost shifted_values
            if {$shifted_cost == Inf} {
                error "the fit's residual can't be computed near its best point"
            }
            lappend columns [lmap a $shifted_values b $values {expr {($a - $b) / 1e-6}}]
        }

        # normal equations
        set normal {}
        set gradient {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set sum 0.0
                foreach a [lindex $columns $row] b [lindex $columns $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $columns $row] r $values {
                set sum [expr {$sum + $a * $r}]
            }
            lappend gradient [expr {-$sum}]
        }

        # damped step, at most a factor of 20 in any parameter
        set accepted 0
        while {$damping < 1e12} {
            set damped $normal
            for {set index 0} {$index < $size} {incr index} {
                lset damped $index $index [expr {[lindex $normal $index $index] * (1.0 + $damping) + 1e-30}]
            }
            if {[catch {solve $damped $gradient} step]} {
                set damping [expr {$damping * 4.0}]
                continue
            }
            set trial [lmap parameter $parameters change $step {
                expr {$parameter + max(-3.0, min(3.0, $change))}
            }]
            lassign [cost $residual $trial] trial_cost trial_values
            if {$trial_cost < $cost} {
                set accepted 1
                break
            }
            set damping [expr {$damping * 4.0}]
        }
        if {!$accepted} {
            break
        }
        set improvement [expr {$cost - $trial_cost}]
        set parameters $trial
        set values $trial_values
        set cost $trial_cost
        set damping [expr {max(1e-12, $damping / 3.0)}]
        if {$improvement <= 1e-15 * $cost} {
            break
        }
    }
    return $parameters
}

proc fit::exponentials {values} {
    lmap value $values {expr {exp($value)}}
}

proc fit::logarithms {values} {
    lmap value $values {expr {log($value)}}
}

# residuals of a network against measured reflections, relative to each
# reflection's magnitude, so that the fit holds s11 and s22 in db; with four
# parameters the series resistance and inductance are zero
proc fit::network_residual {omegas reflections logarithms} {
    variable reflection_floor
    set network [exponentials $logarithms]
    if {[llength $network] == 4} {
        set network [list 0.0 0.0 {*}$network]
    }
    set result {}
    foreach omega $omegas measured $reflections {
        set difference [measure::csub [reflection [network_impedance $omega $network]] $measured]
        set weight [expr {max($reflection_floor, [measure::cabs $measured])}]
        lappend result [expr {[lindex $difference 0] / $weight}] [expr {[lindex $difference 1] / $weight}]
    }
    return $result
}

# the tank that fits what is left of an impedance once the series branch is
# taken off: the mean conductance, and the capacitance and inductance of the
# susceptance by linear least squares, each kept positive
proc fit::tank_start {omegas impedances series} {
    set conductances {}
    set normal {{0.0 0.0} {0.0 0.0}}
    set rhs {0.0 0.0}
    foreach omega $omegas impedance $impedances {
        set tank [inverse [measure::csub $impedance [series_impedance $omega {*}$series]]]
        lappend conductances [lindex $tank 0]
        set basis [list $omega [expr {-1.0 / $omega}]]
        for {set row 0} {$row < 2} {incr row} {
            lset rhs $row [expr {[lindex $rhs $row] + [lindex $basis $row] * [lindex $tank 1]}]
            for {set column 0} {$column < 2} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    lassign [solve $normal $rhs] capacitance reciprocal
    list [expr {max(1e-5, [tcl::mathop::+ {*}$conductances] / [llength $conductances])}] \
        [expr {max(1e-18, $capacitance)}] [expr {1.0 / max(1e6, $reciprocal)}]
}

# the network of one port from its reflection: a grid over the series
# branch, each with its tank from tank_start, gives the starts, and the
# three best are fitted in full. without resonant the series branch is the
# capacitance alone
proc fit::network {frequencies reflections resonant} {
    variable pi
    set omegas [lmap frequency $frequencies {expr {2.0 * $pi * $frequency}}]
    set impedances [lmap reflection $reflections {impedance $reflection}]
    set residual [list fit::network_residual $omegas $reflections]
    if {$resonant} {
        set resistances {0.0 10.0 25.0 40.0 55.0}
        set inductances {0.0 20e-12 50e-12 100e-12 200e-12}
    } else {
        set resistances {0.0}
        set inductances {0.0}
    }

    set starts {}
    foreach resistance $resistances {
        foreach inductance $inductances {
            for {set step 0} {$step <= 40} {incr step} {
                set capacitance [expr {10e-15 * 10.0 ** ($step / 20.0)}]
                set series [list $resistance $inductance $capacitance]
                if {[catch {tank_start $omegas $impedances $series} tank]} {
                    continue
                }
                if {$resonant} {
                    set start [logarithms [list [expr {max(1e-6, $resistance)}] [expr {max(1e-18, $inductance)}] $capacitance {*}$tank]]
                } else {
                    set start [logarithms [list $capacitance {*}$tank]]
                }
                lassign [cost $residual $start] start_cost
                if {$start_cost < Inf} {
                    lappend starts [list $start_cost $start]
                }
            }
        }
    }
    if {![llength $starts]} {
        error "no network start fits the reflections"
    }

    set best_cost Inf
    foreach start [lrange [lsort -real -index 0 $starts] 0 2] {
        set trial [least_squares $residual [lindex $start 1]]
        lassign [cost $residual $trial] trial_cost
        if {$trial_cost < $best_cost} {
            set best_cost $trial_cost
            set best $trial
        }
    }
    set network [exponentials $best]
    if {!$resonant} {
        set network [list 0.0 0.0 {*}$network]
    }
    return $network
}

proc fit::gain_residual {omegas measured_db input output logarithms} {
    set gain [exponentials $logarithms]
    lmap omega $omegas measured $measured_db {
        expr {[measure::db20 [measure::cabs [transfer $omega $input $gain $output]]] - $measured}
    }
}

# current gain, interstage frequency and quality from s21's magnitude, with
# the input and output networks already fitted; a grid over frequency and
# quality, each with the current gain that centres the error, gives
# the start, and a gain with no resonance in or near the band still fits
# with the resonance far away or broad
proc fit::gain {frequencies transfers input output} {
    variable pi
    set omegas [lmap frequency $frequencies {expr {2.0 * $pi * $frequency}}]
    set measured [lmap value $transfers {measure::db20 [measure::cabs $value]}]

    set best_cost Inf
    for {set frequency_step 0} {$frequency_step <= 40} {incr frequency_step} {
        set frequency [expr {20e9 * 10.0 ** ($frequency_step / 40.0)}]
        for {set quality_step 0} {$quality_step <= 20} {incr quality_step} {
            set quality [expr {0.2 * 10.0 ** ($quality_step / 10.0)}]
            set shape [gain_residual $omegas $measured $input $output [logarithms [list 1.0 $frequency $quality]]]
            set offset [expr {-[tcl::mathop::+ {*}$shape] / [llength $shape]}]
            set start [logarithms [list [expr {10.0 ** ($offset / 20.0)}] $frequency $quality]]
            lassign [cost [list fit::gain_residual $omegas $measured $input $output] $start] trial_cost
            if {$trial_cost < $best_cost} {
                set best_cost $trial_cost
                set best $start
            }
        }
    }
    exponentials [least_squares [list fit::gain_residual $omegas $measured $input $output] $best]
}

# flat and rising noise resistances from the noise figure in 50 ohm, by
# linear least squares on F - 1 = (flat + rising (f / f0)^2) / 50 with
# neither negative
proc fit::noise {frequencies figures_db} {
    variable reference
    variable noise_frequency
    set excess [lmap figure $figures_db {expr {$reference * (10.0 ** ($figure / 10.0) - 1.0)}}]
    set squares [lmap frequency $frequencies {expr {($frequency / $noise_frequency) ** 2}}]
    set count [llength $excess]
    set sum_x [tcl::mathop::+ {*}$squares]
    set sum_y [tcl::mathop::+ {*}$excess]
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $squares y $excess {
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set determinant [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$determinant <= 0} {
        error "the noise data have too few distinct frequencies"
    }
    set rising [expr {($count * $sum_xy - $sum_x * $sum_y) / $determinant}]
    set flat [expr {($sum_y - $rising * $sum_x) / $count}]
    if {$rising < 0} {
        set rising 0.0
        set flat [expr {$sum_y / $count}]
    }
    if {$flat < 0} {
        set flat 0.0
        set rising [expr {max(0.0, $sum_xy / $sum_xx)}]
    }
    list $flat $rising
}

# in-band rows of a table, every value finite, frequencies rising
proc fit::band {table names} {
    variable band_low
    variable band_high
    set frequencies [measure::column $table frequency]
    set columns {}
    foreach name $names {
        lappend columns [measure::in_band $frequencies [measure::complex_column $table $name] $band_low $band_high]
    }
    set band [measure::in_band $frequencies $frequencies $band_low $band_high]
    if {[llength $band] < 5} {
        error "only [llength $band] points between $band_low and $band_high Hz"
    }
    set previous 0.0
    foreach frequency $band {
        if {$frequency <= $previous} {
            error "frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }
    foreach column $columns {
        foreach value [concat {*}$column] {
            if {![finite $value]} {
                error "value $value in the band is not finite"
            }
        }
    }
    list $band {*}$columns
}

# the model's parameters, by name, from a sparam file (wrdata of s_1_1 s_2_1
# s_1_2 s_2_2) and a noise file (wrdata of inoise_spectrum) of one corner
proc fit::parameters {sparam_path noise_path temperature} {
    variable noise_frequency
    lassign [band [measure::read_table $sparam_path] {s_1_1 s_2_1 s_2_2}] frequencies s11 s21 s22

    set noise_table [measure::read_table $noise_path]
    set noise_frequencies [measure::column $noise_table frequency]
    set inoise [measure::column $noise_table inoise_spectrum]
    foreach value [concat $noise_frequencies $inoise] {
        if {![finite $value]} {
            error "value $value in $noise_path is not finite"
        }
    }
    set noise_frequencies [measure::in_band $noise_frequencies $noise_frequencies $fit::band_low $fit::band_high]
    set inoise [measure::in_band [measure::column $noise_table frequency] $inoise $fit::band_low $fit::band_high]
    if {[llength $noise_frequencies] < 3} {
        error "only [llength $noise_frequencies] noise points in the band"
    }
    set figures [lmap value $inoise {measure::noise_figure_db $value $temperature 50.0}]

    set input [network $frequencies $s11 1]
    set output [network $frequencies $s22 0]
    set gain [gain $frequencies $s21 $input $output]
    lassign [noise $noise_frequencies $figures] flat rising

    set result [dict create]
    foreach name {input_series_resistance input_series_inductance input_series_capacitance input_conductance input_capacitance input_inductance} value $input {
        dict set result $name $value
    }
    foreach name {current_gain interstage_frequency interstage_quality} value $gain {
        dict set result $name $value
    }
    foreach name {output_series_capacitance output_conductance output_capacitance output_inductance} value [lrange $output 2 5] {
        dict set result $name $value
    }
    dict set result flat_noise_resistance $flat
    dict set result rising_noise_resistance $rising
    dict set result noise_frequency $noise_frequency
    return $result
}

# largest absolute difference between two lists of the same length
proc fit::largest_difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] values against [llength $second]"
    }
    measure::worst max [lmap a $first b $second {expr {abs($a - $b)}}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/fit.tcl SPARAM_FILE NOISE_FILE TEMPERATURE"
        exit 2
    }
    if {[catch {fit::parameters {*}$argv} parameters]} {
        puts stderr $parameters
        exit 1
    }
    dict for {name value} $parameters {
        measure::report $name $value
    }
}
