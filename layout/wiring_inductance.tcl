#!/usr/bin/env tclsh
# tclsh layout/wiring_inductance.tcl
# partial self-inductance of the drawn wiring of lna_core, from its lengths and widths

set mu0 [expr {4e-7 * acos(-1)}]

# mutual inductance of two parallel filaments of length l, d apart (Grover)
proc filaments {l d} {
    set root [expr {sqrt($l * $l + $d * $d)}]
    return [expr {$::mu0 / (2 * acos(-1)) * ($l * log(($l + $root) / $d) - $root + $d)}]
}

# a bar of length l, width w and thickness t (um), carrying a uniform current, cut into
# filaments along its length; each filament's own term takes the geometric mean distance
# of its rectangle, 0.2235 (w + t)
proc bar {l w t {count 40}} {
    set l [expr {$l * 1e-6}]
    set step [expr {$w * 1e-6 / $count}]
    set own [expr {0.2235 * ($step + $t * 1e-6)}]
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set d [expr {$i == $j ? $own : abs($i - $j) * $step}]
            set sum [expr {$sum + [filaments $l $d]}]
        }
    }
    return [expr {$sum / ($count * $count)}]
}

proc ph {henry} {
    return [format %.1f [expr {$henry * 1e12}]]
}

# a feed as segments {length width thickness share far}: share is the part of the block's
# current that the segment carries, and far marks the path to the farthest unit; the lumped
# values weigh each segment by its share squared (stored energy, dissipated power), mutual terms
# left out
proc feed {name segments} {
    set lumped 0.0
    set far 0.0
    set ohms 0.0
    foreach segment $segments {
        lassign $segment length width thickness share on_path
        set henry [bar $length $width $thickness]
        set lumped [expr {$lumped + $henry * $share * $share}]
        set ohms [expr {$ohms + [sheet $thickness] * $length / $width * $share * $share}]
        if {$on_path} {set far [expr {$far + $henry}]}
    }
    puts [format "%-16s farthest unit %6s pH, lumped %6s pH, %5.3f ohm" $name [ph $far] [ph $lumped] $ohms]
}

# typical sheet resistance (ohm) of a layer known by its thickness; the via stacks, drawn as
# bars 2 um thick or less than a micron and a half wide, are left out
proc sheet {thickness} {
    switch -- $thickness {
        0.42 {return 0.110}
        0.49 {return 0.088}
        2.0 {return 0.018}
        3.0 {return 0.011}
        default {return 0.0}
    }
}

# layer thicknesses (um)
set m1 0.42
set m2 0.49
set m3 0.49
set m5 0.49
set tm1 2.0
set tm2 3.0

# width of the first stage's base lines
set b1_w 1.6

# lengths and widths as drawn by layout/lna_core.tcl; every block is symmetric about its port,
# so the halves not listed add the same again, which the shares and counts below include

# each unit's feed to its bypass: the via stack from metal2 up to topmetal1 (about 5 um high,
# 2 um square); the inner unit of each pair then takes a topmetal1 strap, 3 um wide, 19.1 um to its
# cap in the near row, the outer one a topmetal2 strap, 3 um wide, 31 um over the near row to its
# cap in the far row; then the metal5 plane, 64 um wide, 24.8 um from the near row's caps to e1 at
# the band's middle and 8.9 um more to the far row's. the caps sit beyond the replica rows,
# because an rf mim's pwell block may not cover a transistor
set q1_emitter {}
for {set k 0} {$k < 6} {incr k} {
    lappend q1_emitter [list 5.0 2.0 2.0 [expr {1 / 12.0}] 0] [list 19.1 3.0 $tm1 [expr {1 / 12.0}] 0]
    lappend q1_emitter [list 5.0 2.0 2.0 [expr {1 / 12.0}] [expr {$k == 0}]] [list 31.0 3.0 $tm2 [expr {1 / 12.0}] [expr {$k == 0}]]
}
foreach half {0 1} {
    lappend q1_emitter [list 24.8 64.0 $m5 0.5 [expr {$half == 0}]] [list 8.9 64.0 $m5 0.25 [expr {$half == 0}]]
}
feed "q1 emitter" $q1_emitter

# b1: the metal3 spine, 2 um wide, 6.9 um from the port to each row's line, each line on
# metal2 (b1_w), 4.3 um to its first unit and 8.4 um between units, and 2.9 um metal1 stubs
set b1 {}
foreach half {0 1} {
    set on [expr {$half == 0}]
    lappend b1 [list 6.9 2.0 $m3 0.5 $on] [list 4.3 $b1_w $m2 0.5 $on]
    foreach left {5 4 3 2 1} {
        lappend b1 [list 8.4 $b1_w $m2 [expr {$left / 12.0}] $on]
    }
}
for {set k 0} {$k < 12} {incr k} {
    lappend b1 [list 2.9 0.4 $m1 [expr {1 / 12.0}] [expr {$k == 0}]]
}
feed "q1 base" $b1

# q1_collector: one metal2 line, 1.5 um wide, from qc1's emitter strip 4.4 um to the first pair of
# units and 8.4 um between pairs, and 1.8 um metal1 stubs
set q1c [list [list 4.4 1.5 $m2 1.0 1]]
foreach left {5 4 3 2 1} {
    lappend q1c [list 8.4 1.5 $m2 [expr {$left / 6.0}] 1]
}
for {set k 0} {$k < 12} {incr k} {
    lappend q1c [list 1.8 0.4 $m1 [expr {1 / 12.0}] [expr {$k == 0}]]
}
feed "q1 collector" $q1c

# the replica carries no signal: its emitters leave through their ballasts to the metal3 strips,
# 3 um wide and 62 um, and the spine, 4 um wide and 35 um to the port
feed "replica emitter" [list [list 62.0 3.0 $m3 0.25 1] [list 35.0 4.0 $m5 0.5 1]]

# q2, three units: the same feed to each bypass, then the metal5 plane, 44 um wide, 23.1 um from
# each row's caps to the port; the lower row holds two units, the upper one
set q2_emitter {}
for {set k 0} {$k < 3} {incr k} {
    lappend q2_emitter [list 5.0 2.0 2.0 [expr {1 / 3.0}] [expr {$k == 0}]] [list 7.2 3.0 $tm1 [expr {1 / 3.0}] [expr {$k == 0}]]
}
lappend q2_emitter [list 23.1 44.0 $m5 [expr {2 / 3.0}] 1] [list 23.1 44.0 $m5 [expr {1 / 3.0}] 0]
feed "q2 emitter" $q2_emitter

# b2: one metal2 line, 0.4 um wide, 12.1 um to the first pair of stubs and 22 um to the third
feed "q2 base" [list [list 12.1 0.4 $m2 1.0 1] [list 22.0 0.4 $m2 [expr {1 / 3.0}] 1] \
    [list 3.9 0.4 $m1 [expr {1 / 3.0}] 1] [list 3.9 0.4 $m1 [expr {1 / 3.0}] 0] [list 3.9 0.4 $m1 [expr {1 / 3.0}] 0]]

# q2_collector: the strap from qc2, the metal3 bus, 2 um wide, to the two rows' lines, 1.2 um wide, and the lines
set q2c [list [list 4.0 1.0 $m3 1.0 1] [list 8.7 2.0 $m3 [expr {2 / 3.0}] 0] [list 11.9 2.0 $m3 [expr {1 / 3.0}] 1]]
lappend q2c [list 14.1 1.2 $m2 [expr {2 / 3.0}] 0] [list 22.0 1.2 $m2 [expr {1 / 3.0}] 0] [list 36.1 1.2 $m2 [expr {1 / 3.0}] 1]
for {set k 0} {$k < 3} {incr k} {
    lappend q2c [list 3.9 0.4 $m1 [expr {1 / 3.0}] [expr {$k == 0}]]
}
feed "q2 collector" $q2c

# each cascode base: the via stack from metal1 to topmetal1 (about 6 um high, 1.2 um square), a
# topmetal1 strap, 3 um wide, 11 um to the near plates, and the return on the bank's metal5
# bottom plate, 23.2 um wide, 11.6 um from the near plates to the pin by the far ones, which
# half of the current takes; the plates' own feeds are in the kit's cap_rfcmim model
feed "cascode base" [list [list 6.0 1.2 1.2 1.0 1] [list 11.0 3.0 $tm1 1.0 1] [list 11.6 23.2 $m5 0.5 1]]

# dc resistance of a path of {squares sheet_mohm cuts cut_ohm} pieces, in ohm
proc ohms {name pieces} {
    set total 0.0
    foreach piece $pieces {
        lassign $piece squares sheet cuts cut
        set total [expr {$total + $squares * $sheet * 1e-3 + ($cuts > 0 ? $cut / $cuts : 0.0)}]
    }
    puts [format "%-16s %6.3f ohm" $name $total]
}

# the replica's return, from the ballast ends to the erep pin at typical sheet resistance: each
# half's metal2 line, 1 um wide, and metal3 strip, 3 um wide, in parallel (22 mohm a square
# of 4 um), 58 um from the far unit to the spine and taken at half that for six units along it,
# then the spine on metal4 and metal5, 4 um wide, 35 um to the pin, the two halves in parallel;
# via cuts of 9 ohm in arrays of a hundred or more are left out
ohms "replica return" [list [list [expr {29.0 / 4.0 / 2.0}] 88 0 0] [list [expr {35.0 / 4.0 / 2.0}] 44 0 0]]

# rsense's foot: its metal1 pin, about one square, to the edge of the drawing
ohms "rsense foot" [list [list 1.0 110 0 0]]
