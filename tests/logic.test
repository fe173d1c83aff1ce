package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root benches logic.tcl]

set scratch [makeDirectory logic_runs]
set rtl [file join $root rtl sar_trim.sv]
set loop [file join $root benches trim_loop.sv]
set bench [file join $root benches sar_trim_tb.sv]
set reset [file join $root benches sar_trim_reset_tb.sv]

# a copy of the trim logic with one edit, which must apply
proc edited {name from to} {
    global rtl scratch
    set channel [open $rtl r]
    set text [read $channel]
    close $channel
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the edit for $name does not apply"
    }
    set path [file join $scratch $name.sv]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

test figure-count {a count printed once among other lines} -body {
    logic::figure "fail: code 3, expected 4\nfailures = 17\nbench ran 10 cycles\n" failures
} -result 17

test figure-missing {no line under the name fails} -body {
    logic::figure "bench ran 10 cycles\nreset_unknowns = 0\n" failures
} -returnCodes error -result {the bench printed no failures}

test figure-twice {two lines under the name fail} -body {
    logic::figure "failures = 0\nfailures = 3\n" failures
} -returnCodes error -result {the bench printed failures 2 times}

test figure-garbled {a value that is not a count fails} -body {
    lmap value {-1 2.5 none {}} {
        catch {logic::figure "reset_unknowns = $value\n" reset_unknowns}
    }
} -result {1 1 1 1}

test figure-prefix {a longer name is not the figure} -body {
    logic::figure "failures_total = 0\n" failures
} -returnCodes error -result {the bench printed no failures}

test folder-unset {a run outside signoff fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    logic::folder
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

test compile-broken {a source that does not compile fails} -body {
    logic::compile $scratch broken sar_trim [list [edited broken endmodule {}]]
} -returnCodes error -match glob -result {iverilog failed on sar_trim*}

test compile-no-tool {a missing iverilog fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
} -body {
    logic::compile $scratch no_tool sar_trim [list $rtl]
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {iverilog failed on sar_trim*}

test run-missing {an image that is not there fails} -body {
    logic::run [file join $scratch nothing.vvp]
} -returnCodes error -match glob -result {vvp failed on *}

test bench-clean {the trim logic passes both benches} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    logic::main
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -output "failures = 0\nreset_unknowns = 0\n"

test bench-cut-short {a bench stopped at its cycle limit counts one failure} -body {
    set image [logic::compile $scratch short_bench sar_trim_tb [list $rtl $loop $bench] {BENCH_CYCLES=500}]
    logic::figure [logic::run $image] failures
} -result 1

test reset-cut-short {checks that never ran count every output bit} -body {
    set image [logic::compile $scratch short_reset sar_trim_reset_tb [list $rtl $reset] {BENCH_CYCLES=100}]
    logic::figure [logic::run $image] reset_unknowns
} -result 1520

test reset-synchronous {a reset that waits for the clock leaves all eight bits unknown at power-up} -body {
    set logic [edited sync_reset {posedge clk or negedge rst_n} {posedge clk}]
    set image [logic::compile $scratch sync_reset sar_trim_reset_tb [list $logic $reset]]
    logic::figure [logic::run $image] reset_unknowns
} -result 8

test bench-lsb-inverted {a last bit decided on the inverted comparator fails every search} -body {
    set logic [edited lsb_inverted {if (cmp) code[position] <= 1'b0;} {if (cmp ^ (position == 3'd0)) code[position] <= 1'b0;}]
    set image [logic::compile $scratch lsb_inverted sar_trim_tb [list $logic $loop $bench]]
    logic::figure [logic::run $image] failures
} -result 496

cleanupTests
