#!/usr/bin/env tclsh
# usage: tclsh benches/startup.tcl, from the project's root under signoff
#
# the power-on reset alone with its device mismatch, as gurwave_analog wires
# it, rst_n loaded by four kit inverters on vddl, in two transients:
#   ramp: both rails ramp from 0 to the corner's own in 1 ms (the datasheet's
#         slow ramp) and are held for 400 us
#   high: vddl at 1.26 V, the top of its range, so that its detector has
#         decided first, and vcc ramped from 0 to 2.1 V in 200 us, past the
#         range, so that the vcc detector's release point is shown even where
#         it lies above the corner's own rail

source [file join [file dirname [info script]] rf.tcl]

namespace eval startup {
    # the rails, the stop time and the print step of each transient
    variable drive {
        ramp {
            {Vcc vcc_s 0 pwl(0 0 1m {vdd})}
            {Vdl vddl_s 0 pwl(0 0 1m {vddl})}
            1.4m 1u
        }
        high {
            {Vcc vcc_s 0 pwl(0 0 200u 2.1)}
            {Vdl vddl_s 0 pwl(0 0 1u 1.26)}
            250u 0.2u
        }
    }
}

proc startup::deck {name method} {
    variable drive
    lassign [dict get $drive $name] vcc vddl stop step
    set cells [file join [rf::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    join [list \
        "power-on reset with mismatch, $name rails" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::setting SIGNOFF_NETLIST]" \
        ".include $cells" \
        "* rails through 0.2 ohm, vref at 1.2 V behind 10 ohm from time zero" \
        $vcc "Rcc vcc_s vcc 0.2" $vddl "Rdl vddl_s vddl 0.2" \
        "Vref vref_s 0 1.2" "Rref vref_s vref 10" \
        "X1 vcc vddl vref rst_n 0 por" \
        "* the trim logic's reset inputs, four kit inverters on vddl" \
        "Xload1 load1 rst_n vddl 0 sg13g2_inv_1" \
        "Xload2 load2 rst_n vddl 0 sg13g2_inv_1" \
        "Xload3 load3 rst_n vddl 0 sg13g2_inv_1" \
        "Xload4 load4 rst_n vddl 0 sg13g2_inv_1" \
        ".options method=$method reltol=1e-4" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata startup_$name.dat v(vcc) v(vddl) v(rst_n) v(vref)" \
        ".endc" ".end"] "\n"
}

# gear stops about one mismatch run in a hundred on a too small time step in
# the reference's hbts, as a detector switches (note on the reset's release
# point under mismatch); such a run is run again under trapezoidal
# integration, and both stopping fails the bench
proc startup::main {} {
    variable drive
    set post::folder [rf::setting SIGNOFF_DIR]
    set retries 0
    foreach name [dict keys $drive] {
        if {[catch {rf::simulate startup_$name [deck $name gear]} message]} {
            set channel [open [file join $post::folder startup_$name.stderr.log] r]
            set notes [read $channel]
            close $channel
            if {![regexp -nocase {timestep too small} $notes]} {
                error $message
            }
            puts stderr "startup_$name stopped on a too small time step under gear, run again under trapezoidal integration"
            file delete [file join $post::folder startup_$name.dat]
            rf::simulate startup_${name}_trap [deck $name trap]
            incr retries
        }
    }
    measure::report transient_retries $retries
    post::startup
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/startup.tcl"
        exit 2
    }
    if {[catch {startup::main} message]} {
        puts stderr $message
        exit 1
    }
}
