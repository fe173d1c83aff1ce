#!/usr/bin/env tclsh
# usage: tclsh benches/rf.tcl sparam|noise|esd ?doubled?, from the project's root under signoff

source [file join [file dirname [info script]] .. scripts post.tcl]
source [file join [file dirname [info script]] .. scripts rsense.tcl]

namespace eval rf {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc rf::setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

# the simulated netlist with rsense's thermal network on, which the kit leaves
# off and magic cannot write
proc rf::netlist {} {
    variable rsense
    lassign [rsense::heated_netlist [measure::read_text [setting SIGNOFF_NETLIST]]] rsense text
    set path [file join [setting SIGNOFF_DIR] cells_rsense_heated.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the loads of the logic outputs' pins, 20 ff each
proc rf::pin_loads {} {
    return {
Cdone calib_done 0 20f
Cc5 code_out5 0 20f
Cc4 code_out4 0 20f
Cc3 code_out3 0 20f
Cc2 code_out2 0 20f
Cc1 code_out1 0 20f
Cc0 code_out0 0 20f
}
}

proc rf::fixture {} {
    return [join [list {
* rails through 0.2 ohm, vref and its 10 ohm source
Vcc vcc_s 0 {vdd}
Rcc vcc_s vcc 0.2
Vdl vddl_s 0 {vddl}
Rdl vddl_s vddl 0.2
Vref vref_s 0 1.2
Rref vref_s vref 10

* clock input idle behind its 50 ohm source
Vclk clk_s 0 0
Rclk clk_s clk 50

* static stand-ins for the trim logic's outputs
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 searching=1
Vc5 code5 0 {c5*vddl}
Vc4 code4 0 {c4*vddl}
Vc3 code3 0 {c3*vddl}
Vc2 code2 0 {c2*vddl}
Vc1 code1 0 {c1*vddl}
Vc0 code0 0 {c0*vddl}
Vcal cal_en 0 {searching*vddl}
Vdone calib_done_i 0 {(1-searching)*vddl}
} [pin_loads] {
XA rf_in rf_out clk calib_done code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ vcc vddl vref 0 clk_int rst_n cmp code5 code4 code3 code2 code1 code0 cal_en calib_done_i
+ gurwave_analog
}] ""]
}

# the code sources set from the bits of a control-section vector
proc rf::apply_code {vector} {
    set lines [list "let rest = $vector"]
    foreach bit {5 4 3 2 1 0} {
        set value [expr {1 << $bit}]
        lappend lines "let b$bit = floor(rest/$value)" "let rest = rest - $value*b$bit" "alterparam c$bit=\$&b$bit"
    }
    return $lines
}

# the six decisions of the trim at dc, then cal_en low at the code found;
# rsense's temperature rise is read at the last decision
proc rf::search {} {
    variable rsense
    set lines [list "let code = 0"]
    foreach weight {32 16 8 4 2 1} {
        lappend lines "let trial = code + $weight" {*}[apply_code trial] "reset" "op" \
            "let sense_v = v(xa.sense)" "let half_v = v(xa.half)" \
            "echo \"trial \$&trial sense \$&sense_v half \$&half_v\"" \
            "if sense_v < half_v" "  let code = trial" "end"
    }
    lappend lines "let rsense_rise = v(xa.xcore.$rsense.dt)" "echo \"rsense_rise_k = \$&rsense_rise\""
    lappend lines {*}[apply_code code] "alterparam searching=0" "reset" "op" "let dac_node = v(xa.xbias.dac)" \
        "echo \"code = \$&code\"" "echo \"dac_node_v = \$&dac_node\""
    join $lines "\n"
}

# headroom of the first stage and the cascodes at the trimmed code
proc rf::headroom {} {
    set core xa.xcore
    set figures [list \
        q1_vce_v "v(xa.q1_collector) - v($core.q1_emitter_1)" \
        q1_vbc_v "v(xa.b1) - v(xa.q1_collector)" \
        q1_ballast_v "v($core.q1_emitter_1) - v(xa.e1)" \
        replica_ballast_v "v($core.replica_emitter_1) - v(xa.erep)" \
        qc1_vce_v "v(xa.c1) - v(xa.qc1_emitter)" \
        qc2_vce_v "v(xa.c2) - v(xa.qc2_emitter)" \
        replica_cascode_vce_v "v(xa.rep_c) - v($core.replica_collector)" \
        cascode_bias_v "v($core.cascode_bias)"]
    set lines {}
    foreach {name expression} $figures {
        lappend lines "let $name = $expression" "echo \"$name = \$&$name\""
    }
    join $lines "\n"
}

proc rf::analysis {bench} {
    switch -- $bench {
        sparam {
            return [list {
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
} {
sp lin 239 1g 120g
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
}]
        }
        noise {
            return [list {
.options sparse
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload rf_out 0 50
} {
noise v(rf_out) Vsource lin 15 57g 64g
setplot previous
wrdata noise.dat inoise_spectrum
}]
        }
        esd {
            return [list {
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload rf_out 0 50
} {
ac dec 20 10meg 5g
wrdata esd.dat v(xa.b1) v(rf_in) v(source)
}]
        }
        default {
            error "no rf bench $bench"
        }
    }
}

# a doubled deck takes every wiring estimate of the drawn core twice
proc rf::deck {bench {doubled 0}} {
    variable root
    lassign [analysis $bench] elements commands
    return [join [list \
        "gurwave $bench at the trimmed code" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [netlist]" \
        ".include $root/spice/gurwave_analog.spice" \
        [expr {$doubled ? ".param wiring_scale=2" : ""}] \
        [fixture] $elements \
        ".control" "set wr_singlescale" "set wr_vecnames" [search] [headroom] $commands ".endc" ".end"] "\n"]
}

# ngspice's own error lines void the run
proc rf::simulate {name text} {
    set deck [file join $post::folder $name.sp]
    set log [file join $post::folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $post::folder
    # notes on stderr would otherwise land inside the echoed figures
    set notes [file join $post::folder $name.stderr.log]
    set failed [catch {exec ngspice -b $deck > $log 2> $notes}]
    cd $here
    set output {}
    foreach file [list $log $notes] {
        set channel [open $file r]
        append output [read $channel] "\n"
        close $channel
    }
    if {$failed} {
        error "ngspice failed on $deck, see $log"
    }
    set line [voiding $output]
    if {$line ne ""} {
        error "$log: $line"
    }
    return $output
}

# the first line of a run's output that voids it, or nothing; \y is tcl's word
# boundary, since \b would be a backspace
proc rf::voiding {output} {
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|aborted|no such command|undefined parameter|unable to open} $line]} {
            return $line
        }
    }
    return ""
}

proc rf::printed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

proc rf::main {bench {variant {}}} {
    if {$variant ni {{} doubled}} {
        error "no variant $variant of the rf benches"
    }
    set post::folder [setting SIGNOFF_DIR]
    set output [simulate $bench [deck $bench [expr {$variant eq "doubled"}]]]
    measure::report code [printed $output code]
    measure::report dac_node_v [printed $output dac_node_v]
    measure::report rsense_rise_k [post::checked_rise [printed $output rsense_rise_k]]
    foreach name {q1_vce_v q1_vbc_v q1_ballast_v replica_ballast_v qc1_vce_v qc2_vce_v replica_cascode_vce_v cascode_bias_v} {
        measure::report $name [printed $output $name]
    }
    post::$bench
}

# the cal bench sources this file for rf::search, so run only when called
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/rf.tcl sparam|noise|esd ?doubled?"
        exit 2
    }
    if {[catch {rf::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
