# Test run passed with a failing case

## Failure

A tcltest file with one failing case, run through tests/all.tcl, made tclsh exit with status 0, so `make test` and CI would have gone on past it.

## Cause

tcltest::runAllTests returns 1 when a test file fails, but tests/all.tcl did not pass that result on as its exit status.

## Fix

tests/all.tcl exits with the result of runAllTests. The same failing file now makes it exit with status 1.
