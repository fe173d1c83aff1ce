# lna_core drawn in Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/lna_core.tcl
# writes build/layout/lna_core.gds

# devices, as in cells/lna_core.sch
set unit {
    count 12
    ballast_w 0.5 ballast_l 42.75 ballast_segments 3
    bypass_w 20.0 bypass_l 7.5
}
set stage2 {
    count 3
    ballast_w 1.0 ballast_l 29.1 ballast_segments 3
    bypass_w 20.0 bypass_l 20.0
}
set cascode_nx {qc1 8 qcr 8 qc2 4}
set rsense {w 6.0 l 128.2}
set cascode_bias {w 1.0 top_l 125.71 bottom_l 164.29 segment_l 42.0 diode_nx 8}
# one 40 um square cap_cmim, drawn as four in parallel
set bias_cap {w 20.0 l 20.0 count 4}
# each cascode base: four 10 um cap_rfcmim, and 100 ohm from the shared bias line; qc2's base
# also takes 30 ohm in series and returns its plates through 30 ohm, without which k fell below 1
# near 116 GHz with the wiring estimates doubled
set base_cap {w 10.0 pitch 11.6}
set base_riso {w 1.0 l 13.0}
set base_rb {30 {1.0 3.0} 30r {2.0 7.3}}
# pwell block beyond an rf mim, as the kit's own cap_rfcmim draws it; the second stage's tiles
# leave room for 2 um only, 1.21 um (npnG2.d) short of its transistors
set rf_margin 3.0
set rf_margin_tile 2.0

# floorplan
set tile_w 22.0
set segment_gap 0.9
set channel_h 4.0

# first stage, about its centre: the pitch holds two ballasts side by side, and cap_near keeps the
# bypass caps' pwell block clear of the replica rows, since an rf mim may not lie over a device
set stage1 {
    pitch 8.4
    lines {q1_collector 0.0 q1 2.9 b1 6.9 replica_collector 9.3 replica 13.3 vb 17.3 jog 17.9 near 19.1 erep 35.5}
    cap_pitch 21.4
    cap_near 21.0
    strap_half 1.5
}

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
    # an array of cuts needs its own end cap in each metal (M2.c1)
    if {$half > 0.3} {
        for {set level $from} {$level <= $to} {incr level} {
            around metal$level $x $y [expr {$half + 0.1}]
        }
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

# a mim centred on (x, y); an rf one sits in a pwell block reaching margin past it, which makes
# magic extract it as the kit's cap_rfcmim, with its plate and feed inductance
proc mim {x y w l {margin 0}} {
    global serial
    incr serial
    box [grid [expr {$x - $w / 2.0 - 0.6}]]um [grid [expr {$y - $l / 2.0 - 0.6}]]um [grid [expr {$x - $w / 2.0 - 0.6}]]um [grid [expr {$y - $l / 2.0 - 0.6}]]um
    magic::gencell sg13g2::cap_cmim c$serial w $w l $l
    if {$margin > 0} {
        rect pblock [expr {$x - $w / 2.0 - $margin}] [expr {$y - $l / 2.0 - $margin}] [expr {$x + $w / 2.0 + $margin}] [expr {$y + $l / 2.0 + $margin}]
    }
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

# second stage: tile rows, each pair of rows facing one channel, the odd rows mirrored

proc unit_geometry {sizes} {
    dict with sizes {}
    set lseg [expr {$ballast_l / $ballast_segments}]
    set zone [expr {max($bypass_l + 1.2, $lseg + 1.3)}]
    set geometry [dict create lseg $lseg]
    dict set geometry centre [expr {1.3 + $zone / 2.0}]
    set top [expr {1.3 + $zone}]
    dict set geometry near [expr {$top + 2.2}]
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

# one transistor with its ballast and its bypass feed; it faces the channel's line with its base
proc unit_cell {ux row sizes geometry channel emitter} {
    dict with sizes {}
    dict with geometry {}
    set y0 [dict get $row y0]
    set flip [dict get $row flip]
    set sign [expr {$flip ? -1 : 1}]
    set at [list apply {{y0 flip height y} {expr {$flip ? $y0 + $height - $y : $y0 + $y}}} $y0 $flip $height]

    set ey [{*}$at $device]
    set facing [expr {!$flip}]
    npn $ux $ey $facing
    set outward [expr {$facing ? -1 : 1}]

    set sx [expr {$ux - 0.5}]
    stub $sx [expr {$ey - $outward * 1.14}] $channel
    stub $sx [expr {$ey + $outward * 1.13}] [{*}$at $near]

    set cy [{*}$at $centre]
    lassign [chain $ux $cy $ballast_w $lseg $ballast_segments [expr {$ballast_w + $::segment_gap}] $sign] fx fy
    set head [expr {$cy + $sign * ($lseg / 2.0 + 0.2)}]

    around via2 $ux $ey 0.5
    rect metal3 [expr {$ux - 0.3}] $ey [expr {$ux + 0.3}] $head
    stack $ux $head 1 3

    # named as in the schematic, so that a bench can probe each unit of the extracted netlist
    set y [expr {($ey + $head) / 2.0}]
    box [grid [expr {$ux - 0.3}]]um [grid [expr {$y - 0.3}]]um [grid [expr {$ux + 0.3}]]um [grid [expr {$y + 0.3}]]um
    label $emitter c metal3

    foreach level {2 3 4} {around via$level $ux $ey 0.8}
    clear metal5 [expr {$ux - 1.6}] [expr {$ey - 1.6}] [expr {$ux + 1.6}] [expr {$ey + 1.6}]
    around via4 $ux $ey 1.0
    around via5 $ux $ey 1.0
    set plate [expr {$cy + $sign * ($bypass_l / 2.0 - 1.0)}]
    rect metal6 [expr {$ux - 1.5}] [expr {$ey + $sign * 1.5}] [expr {$ux + 1.5}] $plate
    stack $fx $fy 1 5
}

# rows of tiles, one unit and its bypass a tile, over one emitter plane
proc block {x0 y0 columns rows sizes plane emitter} {
    global tile_w channel_h
    set geometry [unit_geometry $sizes]
    set height [dict get $geometry height]
    set right [expr {$x0 + $columns * $tile_w}]
    set top [expr {$y0 + $rows * $height + $rows / 2 * $channel_h}]
    set found [dict create right $right top $top]
    set serial 0
    rect metal5 $x0 $y0 $right $top
    box [grid [expr {($x0 + $right) / 2.0}]]um [grid [expr {($y0 + $top) / 2.0}]]um [grid [expr {($x0 + $right) / 2.0 + 1}]]um [grid [expr {($y0 + $top) / 2.0 + 1}]]um
    label $plane c metal5
    port make

    for {set r 0} {$r < $rows} {incr r} {
        set flip [expr {$r % 2}]
        set ry [expr {$y0 + $r * $height + ($r + 1) / 2 * $channel_h}]
        set row [dict create y0 $ry flip $flip]
        set channel [expr {($flip ? $ry - $channel_h : $ry + $height) + 0.9}]
        if {!$flip} {
            dict lappend found channel $channel
        }
        set at [expr {$flip ? $ry + $height : $ry}]
        set sign [expr {$flip ? -1 : 1}]
        dict lappend found near [expr {$at + $sign * [dict get $geometry near]}]
        for {set c 0} {$c < $columns && $serial < [dict get $sizes count]} {incr c} {
            set mid [expr {$x0 + ($c + 0.5) * $tile_w}]
            incr serial
            unit_cell $mid $row $sizes $geometry $channel ${emitter}_$serial
            mim $mid [expr {$at + $sign * [dict get $geometry centre]}] [dict get $sizes bypass_w] [dict get $sizes bypass_l] $::rf_margin_tile
        }
    }
    return $found
}

# horizontal lines on metal2 and the vertical bus on metal3 (or metal4) that gathers them
proc bus {ys x0 x1 bus_x layer {half 0.2} {spine 0.4}} {
    foreach y $ys {
        rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        if {$layer eq "metal3"} {
            around via2 $bus_x $y [expr {max(0.3, $half)}]
        } else {
            stack $bus_x $y 2 4
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect $layer [expr {$bus_x - $spine}] [expr {$low - 0.3}] [expr {$bus_x + $spine}] [expr {$high + 0.3}]
}

# the replica's emitter return: its metal2 lines backed by metal3 strips outward, and a spine on
# metal4 and metal5 beside the array with the pin, so that its drop stays near that of q1's plane.
# the strips stay off metal4, since under the bypass caps' plates every femtofarad on erep lies
# across q1's emitter node
set erep_spine {left -8.6 right -4.6 strip 3.0}
proc erep_return {ys x1} {
    dict with ::erep_spine {}
    set centre [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    set reach 0.0
    foreach y $ys {
        set out [expr {$y > $centre ? 1 : -1}]
        set inner [expr {$y - $out * 0.35}]
        set outer [expr {$y + $out * ($strip - 0.35)}]
        rect metal2 $left [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
        rect metal3 $left $inner $x1 $outer
        rect via2 [expr {$left + 0.3}] [expr {$inner + $out * 0.05}] [expr {$x1 - 0.3}] [expr {$y + $out * 0.45}]
        rect via3 [expr {$left + 0.3}] [expr {$inner + $out * 0.3}] [expr {$right - 0.3}] [expr {$outer - $out * 0.3}]
        set reach [expr {max($reach, abs($outer - $centre))}]
    }
    rect metal4 $left [expr {$centre - $reach}] $right [expr {$centre + $reach}]
    rect metal5 $left [expr {$centre - $reach}] $right [expr {$centre + $reach}]
    rect via4 [expr {$left + 0.3}] [expr {$centre - $reach + 0.3}] [expr {$right - 0.3}] [expr {$centre + $reach - 0.3}]
}

# one cascode transistor of nx emitters, its emitter strapped to emitter_x, where line_net meets
# it; a line_net of its own ends short of the emitter strip, so that the two are pins that the
# wiring model outside joins. base and collector are taken out on the other side, and beyond
# them sits the base's own decoupling, fed from above through riso
proc cascode {x y nx side emitter_x line_net emitter_net collector_net return_net {strap 1} {base_r 0} {return_r 0}} {
    set span [expr {($nx - 1) * 1.85}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$nx == 1} {
        getcell npn13G2 child 0 0
    } else {
        getcell npn13G2_nx$nx child 0 0
    }
    set first [expr {$x - 0.6}]
    set last [expr {$x + $span + 0.6}]
    set split [expr {$line_net ne $emitter_net}]
    set line_end [expr {$split ? $first - 1.0 : $first}]
    if {$strap} {
        rect via2 $first [expr {$y - 0.55}] $last [expr {$y + 0.45}]
        rect metal3 [expr {$split ? $first : min($emitter_x, $first)}] [expr {$y - 0.55}] [expr {max($emitter_x, $last)}] [expr {$y + 0.45}]
        label $emitter_net c metal3
        if {$split} {
            port make
            pin $line_net metal3 $emitter_x [expr {$y - 0.55}] $line_end [expr {$y + 0.45}]
        }
    } else {
        # the pcell's own metal2 strip already joins the emitters; a metal3 strap over it
        # would only add capacitance to the node
        # 1.5 um wide, since at 0.5 um the line was 3 ohm in series with the cascode's emitter
        pin $line_net metal2 [expr {min($emitter_x, $line_end)}] [expr {$y - 0.75}] $line_end [expr {$y + 0.75}]
        if {$split} {
            pin $emitter_net metal2 $first [expr {$y - 0.25}] [expr {$first + 0.6}] [expr {$y + 0.25}]
        }
    }

    set edge [expr {$side > 0 ? $x + $span + 3.35 : $x - 3.35}]
    set base_x [expr {$edge + $side * 1.0}]
    set base_y [expr {$y - 1.14}]
    set bar_end [expr {$side > 0 ? $x + $span + 0.9 : $x - 0.9}]
    rect metal1 $bar_end [expr {$y - 1.26}] [expr {$base_x + $side * 0.3}] [expr {$y - 1.02}]
    set collector_x [expr {$edge + $side * 3.0}]
    rect metal1 $bar_end [expr {$y + 1.05}] [expr {$collector_x + $side * 0.3}] [expr {$y + 1.25}]
    stack $collector_x [expr {$y + 1.15}] 1 3
    pin $collector_net metal3 [expr {$collector_x - 0.4}] [expr {$y + 0.75}] [expr {$collector_x + 0.4}] [expr {$y + 1.55}]

    # base to topmetal1 on wide vias, since a single cut is 9 ohm; a series base resistor, where
    # one is given, hangs below the base and its lower end is the decoupled node
    set plate_y $base_y
    if {$base_r > 0} {
        lassign [dict get $::base_rb $base_r] rb_w rb_l
        set rb_x [expr {$base_x + $side * 1.0}]
        set plate_y [expr {$base_y - $rb_l - 0.4}]
        rect metal1 $base_x [expr {$base_y - 0.25}] $rb_x [expr {$base_y + 0.25}]
        resistor $rb_x [expr {$base_y - $rb_l / 2.0 - 0.2}] $rb_w $rb_l
        around metal1 $rb_x $plate_y 0.7
        stack $rb_x $plate_y 1 6 0.6
        rect metal6 $base_x [expr {$plate_y - 0.6}] $rb_x [expr {$plate_y + 0.6}]
    } else {
        around metal1 $base_x $base_y 0.7
        stack $base_x $base_y 1 6 0.6
    }

    # decoupling: four units, their bottom plates the return pin
    set unit [dict get $::base_cap w]
    set pitch [dict get $::base_cap pitch]
    set margin $::rf_margin
    set bank [expr {$collector_x + $side * 1.0}]
    set near_x [expr {$bank + $side * ($margin + $unit / 2.0)}]
    set far_x [expr {$near_x + $side * $pitch}]
    foreach bx [list $near_x $far_x] {
        foreach by [list [expr {$y - $pitch / 2.0}] [expr {$y + $pitch / 2.0}]] {
            mim $bx $by $unit $unit $margin
        }
    }
    set plate [expr {$unit / 2.0 + 0.6}]
    set top [expr {$unit / 2.0 - 0.2}]
    rect metal5 [expr {$near_x - $side * $plate}] [expr {$y - $pitch / 2.0 - $plate}] [expr {$far_x + $side * $plate}] [expr {$y + $pitch / 2.0 + $plate}]
    set outer [expr {$far_x + $side * ($unit / 2.0 + $margin)}]
    if {$return_r > 0} {
        # the plates return through a resistor beyond the bank, which damps the decoupling
        lassign [dict get $::base_rb $return_r] rr_w rr_l
        set rr_x [expr {$outer + $side * ($rr_w / 2.0 + 1.0)}]
        set rr_top [expr {$y + $rr_l / 2.0 + 0.2}]
        resistor $rr_x $y $rr_w $rr_l
        stack $rr_x $rr_top 1 5 0.45
        rect metal5 [expr {$far_x + $side * $plate}] [expr {$rr_top - 1.0}] [expr {$rr_x + $side * 0.55}] [expr {$rr_top + 1.0}]
        set rr_bottom [expr {$y - $rr_l / 2.0 - 0.2}]
        pin $return_net metal1 [expr {$rr_x - $rr_w / 2.0}] [expr {$rr_bottom - 1.5}] [expr {$rr_x + $rr_w / 2.0}] [expr {$rr_bottom + 0.25}]
        set outer [expr {$rr_x + $side * ($rr_w / 2.0 + 1.0)}]
    } else {
        pin $return_net metal5 [expr {$far_x - 1.0}] [expr {$y - 1.0}] [expr {$far_x + 1.0}] [expr {$y + 1.0}]
    }
    # the plates joined on topmetal2, since topmetal1 between them would come within 0.6 um of a
    # mim (MIM.e); the base reaches the lower near plate on topmetal1
    rect metal7 [expr {$near_x - $side * $top}] [expr {$y - $pitch / 2.0 - $top}] [expr {$far_x + $side * $top}] [expr {$y + $pitch / 2.0 + $top}]
    foreach bx [list $near_x $far_x] {
        foreach by [list [expr {$y - $pitch / 2.0}] [expr {$y + $pitch / 2.0}]] {
            around via6 $bx $by [expr {$top - 1.0}]
        }
    }
    set strap_y [expr {min($y - 3.3, $plate_y)}]
    rect metal6 [expr {$base_x - $side * 1.0}] [expr {$strap_y - 1.5}] $near_x [expr {$strap_y + 1.5}]
    rect metal6 [expr {$base_x - 1.0}] $strap_y [expr {$base_x + 1.0}] [expr {$base_y + 0.6}]

    # riso above the base; its lower end rises to the decoupled plate on topmetal1
    set riso_w [dict get $::base_riso w]
    set riso_l [dict get $::base_riso l]
    set low_end [expr {$y + 3.2}]
    resistor $base_x [expr {$low_end + $riso_l / 2.0 + 0.2}] $riso_w $riso_l
    stack $base_x $low_end 1 6 0.4
    rect metal6 [expr {$base_x - 1.0}] [expr {$base_y - 0.6}] [expr {$base_x + 1.0}] [expr {$low_end + 1.0}]
    set high_end [expr {$low_end + $riso_l + 0.4}]
    around via1 $base_x $high_end 0.3

    return [dict create base_x $base_x low [expr {$y - 1.5}] high [expr {$y + 1.5}] riso_top $high_end outer $outer]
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

# first stage: two Q1 rows either side of q1_collector and a replica row beyond each, the lower
# half the upper one turned by 180 degrees, so that Q1 and the replica share one centroid. the
# bypass caps cover the array except the band that holds Q1's emitter stacks

# offsets (u, v) in the upper half about the array's centre; side -1 turns them by 180 degrees
proc at_x {u} {
    upvar 1 cx cx side side
    return [expr {$cx + $side * $u}]
}
proc at_y {v} {
    upvar 1 cy cy side side
    return [expr {$cy + $side * $v}]
}
proc urect {layer u0 v0 u1 v1} {
    upvar 1 cx cx cy cy side side
    rect $layer [at_x $u0] [at_y $v0] [at_x $u1] [at_y $v1]
}

# one Q1 or replica unit in column u with its ballast; a Q1 unit's emitter also rises to
# topmetal1 and reaches its bypass at (cap_u, cap_v), on topmetal2 when that cap is in the far row
proc stage1_unit {cx cy side u kind emitter sizes lines cap} {
    dict with sizes {}
    set lseg [expr {$ballast_l / $ballast_segments}]
    set row [dict get $lines $kind]
    set segment_pitch [expr {$ballast_w + $::segment_gap}]
    if {$kind eq "q1"} {
        set base_line [dict get $lines b1]
        set collector_line [dict get $lines q1_collector]
        set first 0.0
        set step [expr {-$segment_pitch}]
    } else {
        set base_line [dict get $lines vb]
        set collector_line [dict get $lines replica_collector]
        set first $segment_pitch
        set step $segment_pitch
    }
    set near [dict get $lines near]

    # the collector faces the middle in both halves
    set x [at_x $u]
    set y [at_y $row]
    npn $x $y [expr {$side > 0}]
    stub $x [at_y [expr {$row + 1.14}]] [at_y $base_line]
    stub $x [at_y [expr {$row - 1.13}]] [at_y $collector_line]

    set centre [expr {$near + $lseg / 2.0 + 0.2}]
    lassign [chain [at_x [expr {$u + $first}]] [at_y $centre] $ballast_w $lseg $ballast_segments [expr {$side * $step}] [expr {-$side}]] fx fy

    if {$kind eq "q1"} {
        foreach level {2 3 4} {around via$level $x $y 0.8}
        clear metal5 [expr {$x - 1.6}] [expr {$y - 1.6}] [expr {$x + 1.6}] [expr {$y + 1.6}]
        around via4 $x $y 1.0
        around via5 $x $y 1.0
        urect metal4 [expr {$u - 0.5}] $row [expr {$u + 0.5}] $near
        stack $x [at_y $near] 1 4 0.45
        stack $fx $fy 1 5 0.45
        set label_layer metal4

        lassign $cap cap_u cap_v far
        set half [dict get $::stage1 strap_half]
        set limit [expr {[dict get $sizes bypass_w] / 2.0 - 0.2 - $half - 0.3}]
        set strap_u [expr {min(max($u, $cap_u - $limit), $cap_u + $limit)}]
        set edge [expr {$cap_v - [dict get $sizes bypass_l] / 2.0}]
        around metal6 $x $y $half
        if {$far} {
            around via6 $x $y 1.0
            set land [expr {$edge + 2.0}]
            urect metal7 [expr {$u - $half}] [expr {$row - 1.0}] [expr {$u + $half}] [expr {$land + 1.0}]
            around via6 $x [at_y $land] 1.0
        } else {
            urect metal6 [expr {min($u, $strap_u) - $half}] [expr {$row - $half}] [expr {max($u, $strap_u) + $half}] [expr {$row + $half}]
            urect metal6 [expr {$strap_u - $half}] $row [expr {$strap_u + $half}] [expr {$edge + 1.0}]
        }
    } else {
        around via2 $x $y 0.5
        set jog [dict get $lines jog]
        urect metal3 [expr {$u - 0.3}] $row [expr {$u + 0.3}] [expr {$jog + 0.3}]
        urect metal3 [expr {$u - 0.3}] [expr {$jog - 0.3}] [expr {$u + $first + 0.3}] [expr {$jog + 0.3}]
        urect metal3 [expr {$u + $first - 0.3}] [expr {$jog - 0.3}] [expr {$u + $first + 0.3}] $near
        stack [at_x [expr {$u + $first}]] [at_y $near] 1 3 0.45
        # up to metal4 and down onto the strip, so that the replica's path counts as many via
        # levels as q1's, since each level of four cuts is about 2.3 ohm
        set landing [at_y [expr {[dict get $lines erep] + 1.3}]]
        stack $fx $fy 1 4 0.45
        rect metal4 [expr {$fx - 0.55}] $fy [expr {$fx + 0.55}] $landing
        stack $fx $landing 3 4 0.45
        set label_layer metal3
    }

    # named as in the schematic, so that a bench can probe each unit of the extracted netlist
    set ly [at_y [expr {$row + 2.6}]]
    box [grid [expr {$x - 0.3}]]um [grid [expr {$ly - 0.3}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$ly + 0.3}]]um
    label $emitter c $label_layer
}

# the whole first stage, its lower left corner at (x0, y0); returns its extent and line heights
proc stage1_block {x0 y0 sizes} {
    set pitch [dict get $::stage1 pitch]
    set lines [dict get $::stage1 lines]
    set cap_pitch [dict get $::stage1 cap_pitch]
    set cap_near [dict get $::stage1 cap_near]
    set columns [expr {[dict get $sizes count] / 2}]
    set cap_w [dict get $sizes bypass_w]
    set cap_l [dict get $sizes bypass_l]
    set row_pitch [expr {$cap_l + 1.4}]
    set half_w [expr {$cap_pitch + $cap_w / 2.0 + 0.6}]
    set half_h [expr {$cap_near + $row_pitch + $cap_l + 0.6}]
    set cx [expr {$x0 + $half_w}]
    set cy [expr {$y0 + $half_h}]

    rect metal5 $x0 $y0 [expr {$cx + $half_w}] [expr {$cy + $half_h}]
    box [grid $cx]um [grid $cy]um [grid [expr {$cx + 1}]]um [grid [expr {$cy + 1}]]um
    label e1 c metal5
    port make

    # each pair of columns shares a column of caps. the unit nearer the caps' centre line (the
    # right one in the middle pair) takes the far cap on topmetal2, over the near cap, and the
    # other takes the near cap on topmetal1
    set serial 0
    foreach side {1 -1} {
        for {set c 0} {$c < $columns} {incr c} {
            set u [expr {($c - ($columns - 1) / 2.0) * $pitch}]
            set pair [expr {$c / 2}]
            set cap_u [expr {($pair - 1) * $cap_pitch}]
            set far [expr {abs($u - $cap_u) < $pitch / 2.0 || $c == $columns / 2}]
            set cap_v [expr {$cap_near + $cap_l / 2.0 + ($far ? $row_pitch : 0.0)}]
            incr serial
            stage1_unit $cx $cy $side $u q1 q1_emitter_$serial $sizes $lines [list $cap_u $cap_v $far]
            stage1_unit $cx $cy $side $u replica replica_emitter_$serial $sizes $lines {}
            if {$side > 0} {
                mim [expr {$cx + $cap_u}] [expr {$cy + $cap_v}] [dict get $sizes bypass_w] [dict get $sizes bypass_l] $::rf_margin
                mim [expr {$cx + $cap_u}] [expr {$cy - $cap_v}] [dict get $sizes bypass_w] [dict get $sizes bypass_l] $::rf_margin
            }
        }
    }

    set reach [expr {($columns - 1) / 2.0 * $pitch + 0.3}]
    set found [dict create right [expr {$cx + $half_w}] top [expr {$cy + $half_h}] cx $cx cy $cy reach $reach]
    foreach {name v} $lines {
        dict set found $name [list [expr {$cy - $v}] [expr {$cy + $v}]]
    }
    return $found
}

set q1 [stage1_block 0 0 $unit]
set right [dict get $q1 right]
set top [dict get $q1 top]
set cx [dict get $q1 cx]
set middle [dict get $q1 cy]
set reach [dict get $q1 reach]

# first-stage lines and pins
set b1_x [expr {$cx - $reach - 4.0}]
# wide base lines, for less series inductance in the input match
bus [dict get $q1 b1] [expr {$b1_x - 1.0}] [expr {$cx + $reach}] $b1_x metal3 0.8 1.0
bus [dict get $q1 replica_collector] -3.1 [expr {$cx + $reach}] -2.6 metal3
bus [dict get $q1 vb] -1.4 [expr {$cx + $reach}] -1.0 metal3
erep_return [dict get $q1 erep] [expr {$cx + $reach + 4.2}]
pin b1 metal3 [expr {$b1_x - 1.0}] [expr {$middle - 0.5}] [expr {$b1_x + 1.0}] [expr {$middle + 0.5}]
pin vb metal3 -1.4 [expr {$middle - 0.5}] -0.6 [expr {$middle + 0.5}]
pin erep metal5 [dict get $erep_spine left] [expr {$middle - 0.5}] [dict get $erep_spine right] [expr {$middle + 0.5}]

# qc1 in a notch of the emitter plane, fed straight along the band
set qc1_x [expr {$cx + $reach + 5.0}]
clear metal5 [expr {$cx + $reach + 2.2}] [expr {$middle - 5.8}] [expr {$right + 0.1}] [expr {$middle + 5.8}]
set nx [dict get $cascode_nx qc1]
set qc1 [cascode $qc1_x $middle $nx 1 [expr {$cx - $reach}] q1_collector qc1_emitter c1 cas1_return 0]
set nx [dict get $cascode_nx qcr]
set qcr [cascode [expr {-9.0 - ($nx - 1) * 1.85}] [expr {$middle + 6.0}] $nx -1 -2.6 replica_collector replica_collector rep_c casr_return]

# second stage beside the first cascode, its bases facing one shared line

set x0 [expr {[dict get $qc1 outer] + 4.0}]
set height [expr {2 * [dict get [unit_geometry $stage2] height] + $channel_h}]
set y0 [grid [expr {($top - $height) / 2.0}]]
set columns2 [expr {([dict get $stage2 count] + 1) / 2}]
set q2 [block $x0 $y0 $columns2 2 $stage2 e2 q2_emitter]
set right2 [dict get $q2 right]
set middle2 [dict get $q2 channel]
rect metal2 [expr {$x0 - 2.0}] [expr {$middle2 - 0.2}] [expr {$right2 - $tile_w / 2.0 + 0.8}] [expr {$middle2 + 0.2}]
pin b2 metal2 [expr {$x0 - 2.0}] [expr {$middle2 - 0.2}] [expr {$x0 - 1.2}] [expr {$middle2 + 0.2}]
bus [dict get $q2 near] [expr {$x0 + 0.3}] [expr {$right2 + 3.6}] [expr {$right2 + 2.6}] metal3 0.6 1.0
set nx [dict get $cascode_nx qc2]
set qc2 [cascode [expr {$right2 + 7.0}] $middle2 $nx 1 [expr {$right2 + 2.6}] q2_collector qc2_emitter c2 cas2_return 1 30 30r]

# cascode bias line over the top, to each base's riso; the replica cascode's riso and the bias
# stack meet it on a hub beyond that cascode's decoupling
set bias_y [expr {max($top, [dict get $q2 top]) + 3.0}]
set hub_x [expr {[dict get $qcr outer] - 1.0}]
foreach column [list $qc1 $qc2] {
    set x [dict get $column base_x]
    rect metal2 [expr {$x - 0.3}] [dict get $column riso_top] [expr {$x + 0.3}] $bias_y
    stack $x $bias_y 2 4
}
set x [dict get $qcr base_x]
rect metal2 $hub_x [expr {[dict get $qcr riso_top] - 0.3}] $x [expr {[dict get $qcr riso_top] + 0.3}]
rect metal2 [expr {$hub_x - 0.3}] [dict get $qcr riso_top] [expr {$hub_x + 0.3}] $bias_y
stack $hub_x $bias_y 2 4
box [grid [dict get $qc1 base_x]]um [grid [expr {$bias_y - 0.4}]]um [grid [expr {[dict get $qc1 base_x] + 0.8}]]um [grid [expr {$bias_y + 0.4}]]um
label cascode_bias c metal4
rect metal4 $hub_x [expr {$bias_y - 0.4}] [dict get $qc2 base_x] [expr {$bias_y + 0.4}]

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
set sense_x [expr {$hub_x - 4.0}]
set sense_y [expr {$top / 2.0}]
resistor $sense_x $sense_y [dict get $rsense w] [dict get $rsense l]
set reach [expr {[dict get $rsense l] / 2.0 + 0.2}]
pin sense metal1 [expr {$sense_x - 1.0}] [expr {$sense_y + $reach - 0.25}] [expr {$sense_x + 1.0}] [expr {$sense_y + $reach + 0.25}]
# its foot is a pin of its own, where the divider's foot and the reference's ground meet it
set foot [expr {$sense_y - $reach}]
set half_w [expr {[dict get $rsense w] / 2.0 + 0.5}]
pin sense_return metal1 [expr {$sense_x - $half_w}] [expr {$foot - 2.5}] [expr {$sense_x + $half_w}] [expr {$foot + 0.25}]
set vss_taps {}

# cascode base stack: vcc, a resistor, cascode_bias, two diodes, a resistor, vss
set w [dict get $cascode_bias w]
set pitch [expr {$w + $segment_gap}]
set base_x $hub_x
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
