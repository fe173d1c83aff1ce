#!/usr/bin/env tclsh
# usage: tclsh benches/cal.tcl, from the project's root under signoff

source [file join [file dirname [info script]] rf.tcl]

namespace eval cal {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# the final operating point, cal_en low at code 33, of fast mismatch sample 11
# failed every gmin and source stepping at the default reltol and converges at
# 1e-4
proc cal::search_deck {} {
    variable root
    join [list \
        "gurwave trim search at dc" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".options reltol=1e-4" \
        ".include $root/spice/gurwave_analog.spice" \
        [rf::fixture] \
        "Rsource rf_in 0 50" "Rmixer rf_out 0 100" \
        ".control" [rf::search] ".endc" ".end"] "\n"
}

proc cal::transient_deck {method} {
    variable root
    set ic1 [join [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12} {
        format "@q.xdut.xanalog.xcore.xq1_%d.qnpn13g2\[ic\]" $unit
    }] " + "]
    set deck [join [list \
        "gurwave trim after a 100 ns ramp, rf port terminated" \
        ".include [rf::setting SIGNOFF_HEADER]" \
        ".include [rf::netlist]" \
        ".include $root/spice/gurwave.spice" \
        {.model sar_trim_vvp d_cosim simulation="ivlng" sim_args=["./sar_trim_cosim.vvp"]} \
        {
* rails ramp in 100 ns through 0.2 ohm, vref steady behind 10 ohm
Vcc vcc_s 0 pwl(0 0 100n {vdd})
Rcc vcc_s vcc 0.2
Vdl vddl_s 0 pwl(0 0 100n {vddl})
Rdl vddl_s vddl 0.2
Vref vref_s 0 1.2
Rref vref_s vref 10

* 50 mhz clock, vddl swing, 100 ps edges, 50 ohm source
Vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* quiet rf port, mixer input and pin loads
Rsource rf_in 0 50
Rmixer rf_out 0 100
Cmixer rf_out 0 25f
} [rf::pin_loads] {
XDUT rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ vcc vddl vref 0 gurwave

* target current, half of vref over a copy of rsense driven at a hundredth of
* it, so that the copy stays at the run's temperature while rsense heats
Ehalf target_drive 0 vref 0 0.005
Vtarget target_drive target_top 0
XRcopy target_top 0 0 rsil w=6.0e-6 l=128.2e-6 m=1 b=0 sw_et=1

* damped trapezoidal integration, and gear only where it stops
.options method=@method@ reltol=1e-3
.save v(vddl) v(clk) v(xdut.rst_n) v(calib_done) v(code_out5) v(code_out4) v(code_out3)
+ v(code_out2) v(code_out1) v(code_out0) i(vtarget) v(xdut.xanalog.rep_c)
+ v(xdut.xanalog.xcore.replica_collector) i(vcc) i(vref)} \
        ".save [string map {" + " " "} $ic1]" \
        ".save v(xdut.xanalog.xcore.$rf::rsense.dt)" \
        ".control" "set wr_singlescale" "set wr_vecnames" "tran 0.1n 3u 0 1n" \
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

proc cal::main {} {
    variable root
    set post::folder [rf::setting SIGNOFF_DIR]

    set output [rf::simulate search [search_deck]]
    set searched [rf::printed $output code]
    measure::report code_dc $searched

    set link [file join $post::folder sar_trim_cosim.vvp]
    file delete $link
    file link -symbolic $link [file join $root build logic sar_trim_cosim.vvp]
    # each method has stopped a q1 unit's self-heating on a too small time step
    # in runs where the other finished, so a stop under the first is run again
    # under gear, and both stopping fails the bench
    set retries 0
    if {[catch {rf::simulate transient [transient_deck "trap xmu=0.4"]} message]} {
        set channel [open [file join $post::folder transient.stderr.log] r]
        set notes [read $channel]
        close $channel
        if {![regexp -nocase {timestep too small} $notes]} {
            error $message
        }
        puts stderr "transient stopped on a too small time step under damped trapezoidal integration, run again under gear"
        rf::simulate transient_gear [transient_deck gear]
        set retries 1
    }
    measure::report transient_retries $retries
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cal::main} message]} {
        puts stderr $message
        exit 1
    }
}
