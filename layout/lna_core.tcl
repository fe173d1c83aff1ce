# lna_core drawn in Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/lna_core.tcl
# writes build/layout/lna_core.gds

# devices, as in cells/lna_core.sch
set unit {
    count 12
    ballast_w 0.5 ballast_l 42.75 ballast_segments 3
    bypass_w 20.0 bypass_l 20.0
}
set stage2 {
    count 3
    ballast_w 1.0 ballast_l 29.1 ballast_segments 3
    bypass_w 20.0 bypass_l 20.0
}
set cascode_nx {qc1 8 qcr 8 qc2 4}
set rsense {w 2.0 l 42.15}
set cascode_bias {w 1.0 top_l 125.71 bottom_l 164.29 segment_l 42.0 diode_nx 8}
# one 40 um square cap_cmim, drawn as four in parallel
set bias_cap {w 20.0 l 20.0 count 4}

# floorplan
set columns 3
set tile_w 22.0
set unit_dx 5.5
set segment_gap 0.9
set channel_h 4.0

# the kit's npn13G2 is 6.7 um wide about its origin, with the base bar at -1.14 um and the
# collector bar at +1.13 um; the pcells of larger nx repeat the emitter every 1.85 um

set kit $env(PDK_ROOT)/ihp-sg13g2
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load lna_core
snap internal

# drawing primitives

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    erase $layer
}

proc around {layer x y half_w {half_h {}}} {
    if {$half_h eq {}} {set half_h $half_w}
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

proc pin {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

# vias from metal1 (1) up to topmetal1 (6)
proc stack {x y from to {half 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        around via$level $x $y $half
    }
}

set serial 0
proc npn {x y flip} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$flip} {
        getcell npn13G2 v child 0 0
    } else {
        getcell npn13G2 child 0 0
    }
}

# a vertical rsil centred on (x, y); its contacts sit 0.2 past each end of the body
proc resistor {x y w l} {
    global serial
    incr serial
    box [grid [expr {$x - $w / 2.0}]]um [grid [expr {$y - $l / 2.0 - 0.35}]]um [grid [expr {$x - $w / 2.0}]]um [grid [expr {$y - $l / 2.0 - 0.35}]]um
    magic::gencell sg13g2::rsil r$serial w $w l $l guard 0 bar 0 vias 0
    foreach end {-1 1} {
        around metal1 $x [expr {$y + $end * ($l / 2.0 + 0.2)}] [expr {max($w / 2.0, 0.25)}] 0.25
    }
}

proc mim {x y w l} {
    global serial
    incr serial
    box [grid [expr {$x - $w / 2.0 - 0.6}]]um [grid [expr {$y - $l / 2.0 - 0.6}]]um [grid [expr {$x - $w / 2.0 - 0.6}]]um [grid [expr {$y - $l / 2.0 - 0.6}]]um
    magic::gencell sg13g2::cap_cmim c$serial w $w l $l
}

# straight segments in series, stepping sideways by dx, the first fed at its end towards sign;
# returns the free end of the last one
proc chain {x y w lseg count dx sign} {
    set head [expr {$sign * ($lseg / 2.0 + 0.2)}]
    for {set n 0} {$n < $count} {incr n} {
        resistor [expr {$x + $n * $dx}] $y $w $lseg
        if {$n > 0} {
            set side [expr {$n % 2 ? -1 : 1}]
            rect metal1 [expr {$x + ($n - 1) * $dx}] [expr {$y + $side * $head - 0.25}] [expr {$x + $n * $dx}] [expr {$y + $side * $head + 0.25}]
        }
    }
    set last [expr {$count - 1}]
    return [list [expr {$x + $last * $dx}] [expr {$y + ($last % 2 ? 1 : -1) * $head}]]
}

# tile rows: each pair of rows faces one channel of lines, the odd rows mirrored

proc unit_geometry {sizes} {
    dict with sizes {}
    set lseg [expr {$ballast_l / $ballast_segments}]
    set zone [expr {max($bypass_l + 1.2, $lseg + 1.3)}]
    set geometry [dict create lseg $lseg]
    dict set geometry emitter_line 0.5
    dict set geometry centre [expr {1.3 + $zone / 2.0}]
    set top [expr {1.3 + $zone}]
    dict set geometry near_replica [expr {$top + 0.6}]
    dict set geometry near_main [expr {$top + 2.2}]
    dict set geometry device [expr {$top + 6.4}]
    dict set geometry height [expr {$top + 6.4 + 4.08}]
    return $geometry
}

# a metal1 stub from a transistor's bar to a metal2 line, just past it
proc stub {x from to} {
    set past [expr {$to > $from ? 0.3 : -0.3}]
    rect metal1 [expr {$x - 0.2}] $from [expr {$x + 0.2}] [expr {$to + $past}]
    around via1 $x $to 0.3
}

# one transistor with its ballast, and for a main unit its bypass feed; channel holds the y of
# the channel's line for each kind, and a turned unit faces it with its base, not its collector
proc unit_cell {ux step row kind sizes geometry channel emitter turned} {
    dict with sizes {}
    dict with geometry {}
    set y0 [dict get $row y0]
    set flip [dict get $row flip]
    set sign [expr {$flip ? -1 : 1}]
    set at [list apply {{y0 flip height y} {expr {$flip ? $y0 + $height - $y : $y0 + $y}}} $y0 $flip $height]

    set ey [{*}$at $device]
    set facing [expr {$flip ^ $turned}]
    npn $ux $ey $facing
    set outward [expr {$facing ? -1 : 1}]

    # the facing row's stub of the other kind lands at the same x, so the two kinds keep apart
    set near [{*}$at [dict get $geometry near_$kind]]
    set far [dict get $channel $kind]
    set sx [expr {$ux + ($kind eq "main" ? -0.5 : 0.5)}]
    stub $sx [expr {$ey - $outward * 1.14}] [expr {$turned ? $far : $near}]
    stub $sx [expr {$ey + $outward * 1.13}] [expr {$turned ? $near : $far}]

    set cy [{*}$at $centre]
    lassign [chain $ux $cy $ballast_w $lseg $ballast_segments [expr {$step * ($ballast_w + $::segment_gap)}] $sign] fx fy
    set head [expr {$cy + $sign * ($lseg / 2.0 + 0.2)}]

    around via2 $ux $ey 0.5
    rect metal3 [expr {$ux - 0.3}] $ey [expr {$ux + 0.3}] $head
    stack $ux $head 1 3

    # named as in the schematic, so that a bench can probe each unit of the extracted netlist
    set y [expr {($ey + $head) / 2.0}]
    box [grid [expr {$ux - 0.3}]]um [grid [expr {$y - 0.3}]]um [grid [expr {$ux + 0.3}]]um [grid [expr {$y + 0.3}]]um
    label $emitter c metal3

    if {$kind eq "main"} {
        foreach level {2 3 4} {around via$level $ux $ey 0.8}
        clear metal5 [expr {$ux - 1.6}] [expr {$ey - 1.6}] [expr {$ux + 1.6}] [expr {$ey + 1.6}]
        around via4 $ux $ey 1.0
        around via5 $ux $ey 1.0
        set plate [expr {$cy + $sign * ($bypass_l / 2.0 - 1.0)}]
        rect metal6 [expr {$ux - 1.5}] [expr {$ey + $sign * 1.5}] [expr {$ux + 1.5}] $plate
        stack $fx $fy 1 5
    } else {
        set bus [{*}$at $emitter_line]
        rect metal1 [expr {$fx - 0.25}] $fy [expr {$fx + 0.25}] $bus
        around via1 $fx $bus 0.3
    }
}

# rows of tiles; slots holds {offset kind} for each tile, swapped on alternate tiles when interleaved
proc block {x0 y0 columns rows slots interleave sizes plane emitters turned} {
    global tile_w channel_h
    set geometry [unit_geometry $sizes]
    set height [dict get $geometry height]
    set right [expr {$x0 + $columns * $tile_w}]
    set top [expr {$y0 + $rows * $height + $rows / 2 * $channel_h}]
    set found [dict create right $right top $top]
    set serials [dict create main 0 replica 0]
    rect metal5 $x0 $y0 $right $top
    box [grid [expr {($x0 + $right) / 2.0}]]um [grid [expr {($y0 + $top) / 2.0}]]um [grid [expr {($x0 + $right) / 2.0 + 1}]]um [grid [expr {($y0 + $top) / 2.0 + 1}]]um
    label $plane c metal5
    port make

    for {set r 0} {$r < $rows} {incr r} {
        set flip [expr {$r % 2}]
        set ry [expr {$y0 + $r * $height + ($r + 1) / 2 * $channel_h}]
        set row [dict create y0 $ry flip $flip]
        set channel [expr {$flip ? $ry - $channel_h : $ry + $height}]
        set lines [dict create main [expr {$channel + 0.9}] replica [expr {$channel + 3.1}]]
        if {!$flip} {
            dict lappend found channel_main [dict get $lines main]
            dict lappend found channel_replica [dict get $lines replica]
        }
        set at [expr {$flip ? $ry + $height : $ry}]
        set sign [expr {$flip ? -1 : 1}]
        foreach kind {near_main near_replica emitter_line} {
            dict lappend found $kind [expr {$at + $sign * [dict get $geometry $kind]}]
        }
        for {set c 0} {$c < $columns} {incr c} {
            set mid [expr {$x0 + ($c + 0.5) * $tile_w}]
            set tile $slots
            if {$interleave && ($r + $c) % 2} {
                set tile {}
                foreach slot $slots {lappend tile [list [expr {-[lindex $slot 0]}] [lindex $slot 1]]}
            }
            set bypassed 0
            foreach slot $tile {
                lassign $slot dx kind
                if {[dict get $serials $kind] >= [dict get $sizes count]} continue
                set bypassed [expr {$bypassed || $kind eq "main"}]
                set step [expr {$dx > 0 ? -1 : 1}]
                dict incr serials $kind
                set emitter [dict get $emitters $kind]_[dict get $serials $kind]
                unit_cell [expr {$mid + $dx}] $step $row $kind $sizes $geometry $lines $emitter $turned
            }
            if {$bypassed} {
                mim $mid [expr {$at + $sign * [dict get $geometry centre]}] [dict get $sizes bypass_w] [dict get $sizes bypass_l]
            }
        }
    }
    return $found
}

# horizontal lines on metal2 and the vertical bus on metal3 (or metal4) that gathers them
proc bus {ys x0 x1 bus_x layer {half 0.2}} {
    foreach y $ys {
        rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        if {$layer eq "metal3"} {
            around via2 $bus_x $y 0.3
        } else {
            stack $bus_x $y 2 4
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect $layer [expr {$bus_x - 0.4}] [expr {$low - 0.3}] [expr {$bus_x + 0.4}] [expr {$high + 0.3}]
}

# one cascode transistor of nx emitters, its emitter strapped on metal3 to emitter_x; its
# base and collector are taken out on the other side, the base to a metal2 riser
proc cascode {x y nx side emitter_x emitter_net collector_net} {
    set span [expr {($nx - 1) * 1.85}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$nx == 1} {
        getcell npn13G2 child 0 0
    } else {
        getcell npn13G2_nx$nx child 0 0
    }
    set first [expr {$x - 0.6}]
    set last [expr {$x + $span + 0.6}]
    rect via2 $first [expr {$y - 0.55}] $last [expr {$y + 0.45}]
    rect metal3 [expr {min($emitter_x, $first)}] [expr {$y - 0.55}] [expr {max($emitter_x, $last)}] [expr {$y + 0.45}]
    label $emitter_net c metal3

    set edge [expr {$side > 0 ? $x + $span + 3.35 : $x - 3.35}]
    set base_x [expr {$edge + $side * 1.0}]
    set bar_end [expr {$side > 0 ? $x + $span + 0.9 : $x - 0.9}]
    rect metal1 $bar_end [expr {$y - 1.26}] [expr {$base_x + $side * 0.3}] [expr {$y - 1.02}]
    around via1 $base_x [expr {$y - 1.14}] 0.3
    set collector_x [expr {$edge + $side * 3.0}]
    rect metal1 $bar_end [expr {$y + 1.05}] [expr {$collector_x + $side * 0.3}] [expr {$y + 1.25}]
    stack $collector_x [expr {$y + 1.15}] 1 3
    pin $collector_net metal3 [expr {$collector_x - 0.4}] [expr {$y + 0.75}] [expr {$collector_x + 0.4}] [expr {$y + 1.55}]
    return [dict create base_x $base_x low [expr {$y - 1.5}] high [expr {$y + 1.5}] outer [expr {$collector_x + $side * 0.4}]]
}

# npn13G2 of more than one emitter are the kit's pcells, made by klayout
set widths {}
foreach nx [list {*}[dict values $cascode_nx] [dict get $cascode_bias diode_nx]] {
    if {$nx > 1 && $nx ni $widths} {lappend widths $nx}
}
if {[llength $widths]} {
    file mkdir build/layout
    exec klayout -zz -r layout/npn13G2.py -rd widths=[join $widths ,] -rd out=build/layout/npn13G2_nx.gds
    gds read build/layout/npn13G2_nx.gds
}

# first stage: Q1 and replica units interleaved, two a tile, every tile under Q1's bypass

set q1 [block 0 0 $columns [expr {[dict get $unit count] / $columns}] [list [list -$unit_dx main] [list $unit_dx replica]] 1 $unit e1 {main q1_emitter replica replica_emitter} 0]
set right [dict get $q1 right]
set top [dict get $q1 top]
bus [dict get $q1 near_main] 0.3 [expr {$right + 1.4}] [expr {$right + 1.0}] metal3
bus [dict get $q1 channel_main] 0.3 [expr {$right + 3.1}] [expr {$right + 2.6}] metal3
bus [dict get $q1 near_replica] -1.4 [expr {$right - 0.3}] -1.0 metal3
bus [dict get $q1 channel_replica] -3.1 [expr {$right - 0.3}] -2.6 metal3
bus [dict get $q1 emitter_line] -4.6 [expr {$right - 0.3}] -4.2 metal4
pin b1 metal3 [expr {$right + 0.6}] [expr {$top / 2.0 - 0.5}] [expr {$right + 1.4}] [expr {$top / 2.0 + 0.5}]
pin vb metal3 -1.4 [expr {$top / 2.0 - 0.5}] -0.6 [expr {$top / 2.0 + 0.5}]
pin erep metal4 -4.6 [expr {$top / 2.0 - 0.5}] -3.8 [expr {$top / 2.0 + 0.5}]

# the replica's cascode sits clear of the emitter bus's vias at the middle rows
set middle [expr {([lindex [dict get $q1 channel_main] 0] + [lindex [dict get $q1 channel_main] end]) / 2.0}]
set nx [dict get $cascode_nx qc1]
set qc1 [cascode [expr {$right + 7.0}] $middle $nx 1 [expr {$right + 2.6}] q1_collector c1]
set nx [dict get $cascode_nx qcr]
set qcr [cascode [expr {-7.0 - ($nx - 1) * 1.85}] [expr {$middle + 6.0}] $nx -1 -2.6 replica_collector rep_c]

# second stage beside the first cascode, its bases facing one shared line

set x0 [expr {[dict get $qc1 outer] + 4.0}]
set height [expr {2 * [dict get [unit_geometry $stage2] height] + $channel_h}]
set y0 [grid [expr {($top - $height) / 2.0}]]
set columns2 [expr {([dict get $stage2 count] + 1) / 2}]
set q2 [block $x0 $y0 $columns2 2 {{0 main}} 0 $stage2 e2 {main q2_emitter} 1]
set right2 [dict get $q2 right]
set middle2 [dict get $q2 channel_main]
rect metal2 [expr {$x0 - 2.0}] [expr {$middle2 - 0.2}] [expr {$right2 - $tile_w / 2.0 + 0.8}] [expr {$middle2 + 0.2}]
pin b2 metal2 [expr {$x0 - 2.0}] [expr {$middle2 - 0.2}] [expr {$x0 - 1.2}] [expr {$middle2 + 0.2}]
bus [dict get $q2 near_main] [expr {$x0 + 0.3}] [expr {$right2 + 3.1}] [expr {$right2 + 2.6}] metal3
set nx [dict get $cascode_nx qc2]
set qc2 [cascode [expr {$right2 + 7.0}] $middle2 $nx 1 [expr {$right2 + 2.6}] q2_collector c2]

# cascode bases, joined over the top
set bias_y [expr {max($top, [dict get $q2 top]) + 3.0}]
foreach column [list $qcr $qc1 $qc2] {
    set x [dict get $column base_x]
    rect metal2 [expr {$x - 0.3}] [dict get $column low] [expr {$x + 0.3}] $bias_y
    stack $x $bias_y 2 4
}
box [grid [dict get $qc1 base_x]]um [grid [expr {$bias_y - 0.4}]]um [grid [expr {[dict get $qc1 base_x] + 0.8}]]um [grid [expr {$bias_y + 0.4}]]um
label cascode_bias c metal4
rect metal4 [dict get $qcr base_x] [expr {$bias_y - 0.4}] [dict get $qc2 base_x] [expr {$bias_y + 0.4}]

# a diode-connected npn13G2 of nx emitters, base and collector joined at its right end;
# returns that node's metal2 pad and the emitter strip's ends
proc diode {x y nx} {
    set span [expr {($nx - 1) * 1.85}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell npn13G2_nx$nx child 0 0
    set node [expr {$x + $span + 1.6}]
    rect metal1 [expr {$x + $span + 0.9}] [expr {$y - 1.26}] [expr {$node + 0.2}] [expr {$y - 1.02}]
    rect metal1 [expr {$x + $span + 0.9}] [expr {$y + 1.05}] [expr {$node + 0.2}] [expr {$y + 1.25}]
    rect metal1 [expr {$node - 0.2}] [expr {$y - 1.26}] [expr {$node + 0.2}] [expr {$y + 1.25}]
    around via1 $node $y 0.3
    rect via2 [expr {$x - 0.6}] [expr {$y - 0.55}] [expr {$x + $span + 0.4}] [expr {$y + 0.45}]
    return [list $node [expr {$x - 0.6}] [expr {$x + $span + 0.4}]]
}

# sense resistor beside the replica's cascode
set sense_x [expr {[dict get $qcr outer] - 4.0}]
set sense_y [expr {$top / 2.0}]
resistor $sense_x $sense_y [dict get $rsense w] [dict get $rsense l]
set reach [expr {[dict get $rsense l] / 2.0 + 0.2}]
pin sense metal1 [expr {$sense_x - 1.0}] [expr {$sense_y + $reach - 0.25}] [expr {$sense_x + 1.0}] [expr {$sense_y + $reach + 0.25}]
set vss_taps [list [list $sense_x [expr {$sense_y - $reach}] down]]

# cascode base stack: vcc, a resistor, cascode_bias, two diodes, a resistor, vss
set w [dict get $cascode_bias w]
set pitch [expr {$w + $segment_gap}]
set base_x [dict get $qcr base_x]
set x [expr {$sense_x - 6.0}]
set y [expr {$top / 2.0}]
set count [expr {int(ceil([dict get $cascode_bias top_l] / [dict get $cascode_bias segment_l]))}]
set lseg [grid [expr {[dict get $cascode_bias top_l] / $count}]]
set head [expr {$lseg / 2.0 + 0.2}]
pin vcc metal1 [expr {$x - 0.5}] [expr {$y + $head - 0.25}] [expr {$x + 0.5}] [expr {$y + $head + 0.25}]
lassign [chain $x $y $w $lseg $count [expr {-$pitch}] 1] jx jy
around via1 $jx $jy 0.3
rect metal2 $jx [expr {$jy - 0.3}] $base_x [expr {$jy + 0.3}]

set nx [dict get $cascode_bias diode_nx]
set span [expr {($nx - 1) * 1.85}]
set dx [expr {$sense_x - 7.0 - $span}]
set upper [expr {$y - $head - 12.0}]
set lower [expr {$upper - 9.0}]
lassign [diode $dx $upper $nx] node first last
rect metal2 $node [expr {$upper - 0.3}] $base_x [expr {$upper + 0.3}]
lassign [diode $dx $lower $nx] node2 first2 last2
around via2 $node2 $lower 0.3
set riser [expr {$last + 2.1}]
rect metal3 $first [expr {$upper - 0.55}] [expr {$riser + 0.4}] [expr {$upper + 0.45}]
rect metal3 [expr {$riser - 0.4}] [expr {$lower - 0.3}] [expr {$riser + 0.4}] [expr {$upper + 0.45}]
rect metal3 [expr {$node2 - 0.3}] [expr {$lower - 0.3}] [expr {$riser + 0.4}] [expr {$lower + 0.3}]
box [grid [expr {$riser - 0.4}]]um [grid [expr {$lower + 2.0}]]um [grid [expr {$riser + 0.4}]]um [grid [expr {$lower + 3.0}]]um
label stack_mid c metal3

set count [expr {int(ceil([dict get $cascode_bias bottom_l] / [dict get $cascode_bias segment_l]))}]
set lseg [grid [expr {[dict get $cascode_bias bottom_l] / $count}]]
set head [expr {$lseg / 2.0 + 0.2}]
set x [expr {$dx - 6.0}]
set y [expr {$lower - 2.0 - $head}]
rect metal3 $x [expr {$lower - 0.55}] $last2 [expr {$lower + 0.45}]
rect metal3 [expr {$x - 0.3}] [expr {$y + $head}] [expr {$x + 0.3}] [expr {$lower + 0.45}]
stack $x [expr {$y + $head}] 1 3
label stack_low c metal3
lassign [chain $x $y $w $lseg $count [expr {-$pitch}] 1] ex ey
lappend vss_taps [list $ex $ey [expr {$ey > $y ? "up" : "down"}]]

# cascode base decoupling under the first stage
set cap_w [dict get $bias_cap w]
set cap_l [dict get $bias_cap l]
set cap_y [expr {-4.0 - $cap_l / 2.0 - 0.6}]
set cap_pitch [expr {$cap_w + 2.0}]
for {set k 0} {$k < [dict get $bias_cap count]} {incr k} {
    mim [expr {$cap_pitch / 2.0 + $k * $cap_pitch}] $cap_y $cap_w $cap_l
}
set bank_right [expr {[dict get $bias_cap count] * $cap_pitch}]
rect metal5 0.4 [expr {$cap_y - $cap_l / 2.0 - 0.6}] [expr {$bank_right - 0.4}] [expr {$cap_y + $cap_l / 2.0 + 0.6}]
rect metal6 -4.6 [expr {$cap_y - 1.6}] [expr {$bank_right - $cap_pitch / 2.0}] [expr {$cap_y + 1.6}]
stack -3.0 $cap_y 2 6 1.0
rect metal2 -3.0 [expr {$cap_y - 0.3}] $base_x [expr {$cap_y + 0.3}]
rect metal2 [expr {$base_x - 0.3}] $cap_y [expr {$base_x + 0.3}] $bias_y
for {set k 1} {$k < [dict get $bias_cap count]} {incr k} {
    set x [expr {$k * $cap_pitch}]
    stack $x [expr {$cap_y + $cap_l / 2.0 - 2.0}] 1 5
    lappend vss_taps [list $x [expr {$cap_y + $cap_l / 2.0 - 2.0}] down]
}

# substrate ring, which is vss
select top cell
lassign [box values] left bottom right_edge top_edge
set left [expr {$left - 3.0}]
set bottom [expr {$bottom - 3.0}]
set right_edge [expr {$right_edge + 3.0}]
set top_edge [expr {$top_edge + 3.0}]
foreach side [list \
        [list $left $bottom $right_edge [expr {$bottom + 1.5}]] \
        [list $left [expr {$top_edge - 1.5}] $right_edge $top_edge] \
        [list $left $bottom [expr {$left + 1.5}] $top_edge] \
        [list [expr {$right_edge - 1.5}] $bottom $right_edge $top_edge]] {
    lassign $side xa ya xb yb
    rect psd $xa $ya $xb $yb
    rect psc [expr {$xa + 0.3}] [expr {$ya + 0.3}] [expr {$xb - 0.3}] [expr {$yb - 0.3}]
    rect metal1 $xa $ya $xb $yb
}
foreach tap $vss_taps {
    lassign $tap x y way
    set edge [expr {$way eq "up" ? $top_edge - 1.0 : $bottom + 1.0}]
    rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $edge
}
pin vss metal1 $left $bottom [expr {$left + 1.5}] [expr {$bottom + 1.5}]

select top cell
expand
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
