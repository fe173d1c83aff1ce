#!/usr/bin/env tclsh
# usage: tclsh benches/flow.tcl, from the project's root; NUM_CORES sets the flow's threads (default 1, the thread count of the recorded runs)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow.tcl]

proc fail {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file readable $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
    }
    exit 1
}

foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
if {![info exists env(FLOW_HOME)]} {
    set env(FLOW_HOME) /opt/orfs/flow
}
if {![file readable [file join $env(FLOW_HOME) Makefile]]} {
    fail "no OpenROAD-flow-scripts Makefile under $env(FLOW_HOME)"
}

# run folder
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set cores 1
if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
}
if {![string is entier -strict $cores] || $cores < 1} {
    fail "NUM_CORES is '$cores'"
}
set platform ihp-sg13g2
set results [file join $work results $platform sar_trim base]
set logs [file join $work logs $platform sar_trim base]
set reports [file join $work sta]
file mkdir $reports

# yosys-abc hangs under a long TMPDIR
set env(TMPDIR) /tmp

# flow to the final layout
set started [clock milliseconds]
set log [file join $work make.log]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores finish]
cd $work
if {[catch {exec {*}$command >& $log}]} {
    fail "the flow stopped" $log
}
cd $root
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name" $log
    }
}

# one session for each liberty
set liberty [file join $env(FLOW_HOME) platforms $platform lib]
set libraries [dict create \
    slow [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib] \
    typ [file join $liberty sg13g2_stdcell_typ_1p20V_25C.lib]]
set env(FLOW_RESULTS) $results
set env(FLOW_REPORTS) $reports
set env(FLOW_SDC) [file join $root flow sar_trim.sdc]
dict for {corner library} $libraries {
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIBERTY) $library
    set session [file join $reports $corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow sta.tcl] >& $session}]} {
        fail "the $corner session stopped" $session
    }
}

# figures
if {[catch {
    set setup {}
    set hold {}
    foreach corner {slow fast typ} {
        set problems [flow::timing_problems \
            [flow::read_file [file join $reports $corner.log]] \
            [flow::read_file [file join $reports $corner.check.rpt]]]
        if {[llength $problems] > 0} {
            error "untimed paths at $corner: [join $problems {; }]"
        }
    }
    foreach corner {slow fast} {
        set slack [flow::slacks [flow::read_file [file join $reports $corner.slack.rpt]]]
        lappend setup [dict get $slack max]
        lappend hold [dict get $slack min]
        puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner [dict get $slack max] [dict get $slack min]]
    }
    set route [flow::read_file [file join $logs 5_2_route.json]]
    set layout [flow::read_file [file join $reports layout.rpt]]
    set router [flow::metric $route detailedroute__route__drc_errors]
    set antenna [flow::count $layout "antenna violations"]
    set markers [flow::count $layout "drc markers"]
    set power [flow::power_uw [flow::read_file [file join $reports typ.power.json]]]
} message]} {
    fail $message
}
puts "router's last count $router, antenna violations $antenna, final layout markers $markers"
puts "power at typical (1.20 V, 25 C) with the timer's default activity"
puts [format "flow run %.1f min on %s cores" $minutes $cores]
puts [format "setup_slack_ns = %.4f" [flow::worst $setup]]
puts [format "hold_slack_ns = %.4f" [flow::worst $hold]]

# the final layout is checked again because fill cells go in after routing
puts "route_violations = [expr {$router + $antenna + $markers}]"
puts [format "logic_power_uw = %.2f" $power]
