#!/usr/bin/env tclsh
# usage: tclsh benches/cal.tcl ?ramp|held?, from the project's root under signoff
#   ramp: both rails ramp in 100 ns to the corner's own and the trim runs there
#   held: both rails rise in 1 us to SIGNOFF_HOLD_VDD and SIGNOFF_HOLD_VDDL, the
#         trim runs there, and then the rails rise to the corner's own

source [file join [file dirname [info script]] rf.tcl]

namespace eval cal {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # held rails: the trim must end before the rails leave their hold levels
    variable raise_start 4e-6
    variable raise_end 4.5e-6
    variable stop {ramp 3u held 5.2u}
}

# the rail levels that the held case trims at
proc cal::held_rails {} {
    list [rf::setting SIGNOFF_HOLD_VDD] [rf::setting SIGNOFF_HOLD_VDDL]
}

# the final operating point, cal_en low at code 33, of fast mismatch sample 11
# failed every gmin and source stepping at the default reltol and converges at
# 1e-4
proc cal::search_deck {mode} {
    variable root
    set rails {}
    if {$mode eq "held"} {
        lassign [held_rails] vdd vddl
        set rails [list "alterparam vdd=$vdd" "alterparam vddl=$vddl"]
    }
    join [list \
        "gurwave trim search at dc" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".options reltol=1e-4" \
        ".include $root/spice/gurwave_analog.spice" \
        [rf::fixture] \
        "Rsource rf_in 0 50" "Rmixer rf_out 0 100" \
        ".control" {*}$rails [rf::search] ".endc" ".end"] "\n"
}

# the rails, the clock and the logic pins' loads of each mode
proc cal::drive {mode} {
    variable raise_start
    variable raise_end
    switch -- $mode {
        ramp {
            return [join [list {
* rails ramp in 100 ns through 0.2 ohm
Vcc vcc_s 0 pwl(0 0 100n {vdd})
Rcc vcc_s vcc 0.2
Vdl vddl_s 0 pwl(0 0 100n {vddl})
Rdl vddl_s vddl 0.2

* 50 mhz clock, vddl swing, 100 ps edges, 50 ohm source
Vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
Rclk clk_s clk 50
} [rf::pin_loads]] ""]
        }
        held {
            lassign [held_rails] vdd vddl
            set cells [file join [rf::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
            set loads {}
            foreach pin {calib_done code_out5 code_out4 code_out3 code_out2 code_out1 code_out0} {
                lappend loads "Xload_$pin ${pin}_load $pin vddl 0 sg13g2_inv_1"
            }
            return [join [list \
                ".include $cells" \
                "* rails rise in 1 us through 0.2 ohm to the levels where a slow ramp" \
                "* releases the reset, hold there for the trim, then rise to the corner's own" \
                "Vcc vcc_s 0 pwl(0 0 1u $vdd $raise_start $vdd $raise_end {vdd})" \
                "Rcc vcc_s vcc 0.2" \
                "Vdl vddl_s 0 pwl(0 0 1u $vddl $raise_start $vddl $raise_end {vddl})" \
                "Rdl vddl_s vddl 0.2" \
                "* 50 mhz clock from a kit buffer on vddl, its input at the held level with 100 ps edges" \
                "Vclk clk_a 0 pulse(0 $vddl 10n 100p 100p 9.9n 20n)" \
                "Xclk clk clk_a vddl 0 sg13g2_buf_4" \
                "* each logic pin drives a kit inverter besides its 20 ff" \
                [rf::pin_loads] {*}$loads] "\n"]
        }
        default {
            error "no cal mode $mode"
        }
    }
}

proc cal::transient_deck {method mode} {
    variable root
    variable stop
    set ic1 [join [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12} {
        format "@q.xdut.xanalog.xcore.xq1_%d.qnpn13g2\[ic\]" $unit
    }] " + "]
    set deck [join [list \
        "gurwave trim, $mode rails, rf port terminated" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".include $root/spice/gurwave.spice" \
        {.model sar_trim_vvp d_cosim simulation="ivlng" sim_args=["./sar_trim_cosim.vvp"]} \
        [drive $mode] {
* vref steady behind 10 ohm
Vref vref_s 0 1.2
Rref vref_s vref 10

* quiet rf port and mixer input
Rsource rf_in 0 50
Rmixer rf_out 0 100
Cmixer rf_out 0 25f

XDUT rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ vcc vddl vref 0 gurwave

* target current, half of vref over a copy of rsense driven at a hundredth of
* it, so that the copy stays at the run's temperature while rsense heats
Ehalf target_drive 0 vref 0 0.005
Vtarget target_drive target_top 0
XRcopy target_top 0 0 rsil w=6.0e-6 l=128.2e-6 m=1 b=0 sw_et=1

* damped trapezoidal integration, and gear only where it stops; the klu solver
* for run time (note on the ci run's time)
.options method=@method@ reltol=1e-3 klu
.save v(vddl) v(clk) v(xdut.rst_n) v(calib_done) v(code_out5) v(code_out4) v(code_out3)
+ v(code_out2) v(code_out1) v(code_out0) i(vtarget) v(xdut.xanalog.rep_c)
+ v(xdut.xanalog.xcore.replica_collector) i(vcc) i(vref)} \
        ".save [string map {" + " " "} $ic1]" \
        ".save v(xdut.xanalog.xcore.$rf::rsense.dt)" \
        ".control" "set wr_singlescale" "set wr_vecnames" "tran 0.1n [dict get $stop $mode] 0 1n" \
        "let ic1 = $ic1" \
        "let i_target = 100 * i(vtarget)" \
        "let rst_n = v(xdut.rst_n)" \
        "let rep_c = v(xdut.xanalog.rep_c)" \
        "let replica_vce = v(xdut.xanalog.rep_c) - v(xdut.xanalog.xcore.replica_collector)" \
        "let rsense_rise = v(xdut.xanalog.xcore.$rf::rsense.dt)" \
        "wrdata cal.dat v(vddl) v(clk) rst_n v(calib_done) ic1 i_target v(code_out5) v(code_out4) v(code_out3) v(code_out2) v(code_out1) v(code_out0) rep_c replica_vce rsense_rise" \
        "let vcc_current = -i(vcc)" "let vref_current = -i(vref)" \
        "wrdata supply.dat v(vddl) rst_n v(calib_done) vcc_current vref_current" \
        ".endc" ".end"] "\n"]
    string map [list @method@ $method] $deck
}

proc cal::main {{mode ramp}} {
    variable root
    variable stop
    if {![dict exists $stop $mode]} {
        error "no cal mode $mode"
    }
    set post::folder [rf::setting SIGNOFF_DIR]

    set output [rf::simulate search [search_deck $mode]]
    set searched [rf::printed $output code]
    measure::report code_dc $searched

    set link [file join $post::folder sar_trim_cosim.vvp]
    file delete $link
    file link -symbolic $link [file join $root build logic sar_trim_cosim.vvp]
    # each method has stopped a q1 unit's self-heating on a too small time step
    # in runs where the other finished, so a stop under the first is run again
    # under gear, and both stopping fails the bench
    set retries 0
    if {[catch {rf::simulate transient [transient_deck "trap xmu=0.4" $mode]} message]} {
        set channel [open [file join $post::folder transient.stderr.log] r]
        set notes [read $channel]
        close $channel
        if {![regexp -nocase {timestep too small} $notes]} {
            error $message
        }
        puts stderr "transient stopped on a too small time step under damped trapezoidal integration, run again under gear"
        rf::simulate transient_gear [transient_deck gear $mode]
        set retries 1
    }
    measure::report transient_retries $retries
    if {$mode eq "held"} {
        done_before_raise [post::table cal.dat]
    }
    set code [post::cal]
    post::rsense_rise
    measure::report code_distance_lsb [expr {abs($code - $searched)}]
    supply_figures
}

# the analog rail's peak during the search and the steady load on vref, both
# for the datasheet
proc cal::supply_figures {} {
    set data [post::table supply.dat]
    set times [measure::column $data time]
    set level [expr {0.5 * [lindex [measure::column $data v(vddl)] end]}]
    set reset [measure::crossing $times [measure::column $data rst_n] $level rise]
    set done [measure::crossing $times [measure::column $data v(calib_done)] $level rise $reset]
    set search {}
    foreach time $times current [measure::column $data vcc_current] {
        if {$time >= $reset && $time <= $done} {
            lappend search $current
        }
    }
    measure::report search_vcc_peak_ma [expr {1e3 * [measure::worst max $search]}]
    set end [lindex $times end]
    measure::report vcc_ma [expr {1e3 * [measure::mean $times [measure::column $data vcc_current] [expr {$end - 100e-9}] $end]}]
    measure::report vref_load_ma [expr {1e3 * [measure::mean $times [measure::column $data vref_current] [expr {$end - 100e-9}] $end]}]
}

# the held case trims at the held rails only if calib_done rises before they
# leave them
proc cal::done_before_raise {data} {
    variable raise_start
    lassign [post::trim_edges $data] times level reset done
    if {$done >= $raise_start} {
        error "calib_done rose at [expr {1e9 * $done}] ns, not before the rails rise at [expr {1e9 * $raise_start}] ns"
    }
    return $done
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/cal.tcl ?ramp|held?"
        exit 2
    }
    if {[catch {cal::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
