package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [file dirname [file normalize [info script]]] .. build tests] {*}$argv
file mkdir [tcltest::configure -tmpdir]
exit [tcltest::runAllTests]
