package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases rsense]
source [file join $here .. scripts rsense.tcl]

proc case {name} {
    global cases
    measure::read_text [file join $cases $name]
}

proc heated_lines {text} {
    lsearch -all -inline [split [lindex [rsense::heated_netlist $text] 1] "\n"] *sw_et*
}

# netlist
test netlist-extracted {sw_et on the one rsil of lna_core on sense, and nowhere else} -body {
    lassign [rsense::heated_netlist [case cells.spice]] name text
    list $name [lsearch -all -inline [split $text "\n"] *sw_et*]
} -result {x103 {{X103 sense vss vss rsil l=42.15u w=2u sw_et=1}}}

test netlist-unchanged {every other line is kept as it was} -body {
    set before [split [case cells.spice] "\n"]
    set after [split [lindex [rsense::heated_netlist [case cells.spice]] 1] "\n"]
    list [llength $before] [llength $after] [llength [lmap old $before new $after {if {$old eq $new} continue; list $old}]]
} -result {18 18 1}

test netlist-schematic {the schematic's rsense, its return written first, with a sw_et of its own} -body {
    heated_lines ".subckt lna_core sense vss\nXRSENSE vss sense vss rsil w=2.0e-6 l=42.15e-6 m=1 b=0 sw_et=0\n.ends lna_core\n"
} -result {{XRSENSE vss sense vss rsil w=2.0e-6 l=42.15e-6 m=1 b=0 sw_et=1}}

test netlist-body-only {an rsil with only its body on sense is no rsense} -body {
    rsense::heated_netlist ".subckt lna_core sense vss\nX1 a vss sense rsil w=2u l=42.15u\n.ends lna_core\n"
} -returnCodes error -result {0 rsil devices on sense in lna_core, not one: }

test netlist-two {rsense drawn as two rsil devices fails} -body {
    rsense::heated_netlist ".subckt lna_core sense vss\nX1 sense mid vss rsil w=2u l=21u\nX2 mid sense vss rsil w=2u l=21u\n.ends lna_core\n"
} -returnCodes error -result {2 rsil devices on sense in lna_core, not one: X1, X2}

test netlist-no-core {a netlist without lna_core fails} -body {
    rsense::heated_netlist ".subckt comparator inp vss\nXR inp vss vss rsil w=2u l=60.7u\n.ends comparator\n"
} -returnCodes error -result {0 lna_core subcircuits in the netlist, not one}

test netlist-missing {a missing netlist fails} -body {
    case absent.spice
} -returnCodes error -match glob -result {missing file *absent.spice}

# listing
test listing-core {the alter of the rsil one level under the core, on its first terminal} -body {
    rsense::alter_command [case listing.txt] xa.xcore xa.sense
} -result {alter @n.xa.xcore.x103.nr1[sw_et]=1}

test listing-second-terminal {rsense found on its second terminal} -body {
    rsense::alter_command "  7 : n.xcore.x9.nr1 0 0 sense xcore.x9.dt xcore.x9:rmod_rsil l=1e-6\n  8 : n.xcore.x8.nr1 sense_top 0 0 xcore.x8.dt xcore.x8:rmod_rsil l=1e-6\n" xcore sense
} -result {alter @n.xcore.x9.nr1[sw_et]=1}

test listing-other-net {no rsil on the net fails} -body {
    rsense::alter_command [case listing.txt] xa.xcore xa.half
} -returnCodes error -result {0 rsil devices on xa.half under xa.xcore, not one: }

test listing-two {two rsil devices on sense fail} -body {
    rsense::alter_command "  7 : n.xdut.x9.nr1 sense 0 0 xdut.x9.dt xdut.x9:rmod_rsil l=1e-6\n  8 : n.xdut.x8.nr1 0 0 sense xdut.x8.dt xdut.x8:rmod_rsil l=1e-6\n" xdut sense
} -returnCodes error -result {2 rsil devices on sense under xdut, not one: n.xdut.x9.nr1, n.xdut.x8.nr1}

test listing-garbled {a listing cut before the model names fails} -body {
    rsense::alter_command "  2102 : n.xa.xcore.x103.nr1 xa.sense 0 0\n" xa.xcore xa.sense
} -returnCodes error -match glob -result {0 rsil devices*}

# the script for a deck
test script-written {the script holds the alter between control lines} -body {
    set script [file join [temporaryDirectory] rsense.cmd]
    rsense::main [list [file join $cases listing.txt] xa.xcore xa.sense $script]
    lrange [split [measure::read_text $script] "\n"] 0 2
} -result {*ng_script .control {alter @n.xa.xcore.x103.nr1[sw_et]=1}}

test script-stale {a failed search leaves no script behind} -body {
    set script [file join [temporaryDirectory] rsense.cmd]
    rsense::main [list [file join $cases listing.txt] xa.xcore xa.sense $script]
    catch {rsense::main [list [file join $cases listing.txt] xa.xcore xa.half $script]}
    file exists $script
} -result 0

cleanupTests
