# ----------------------------------------------------------------------
# all.tcl   Runs the package tests inside Magic
# ----------------------------------------------------------------------

package require tcltest
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build test-tcl]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch -verbose e

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set total  $tcltest::numTests(Total)
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests
puts "tcl tests: $passed passed, $failed failed, $skipped skipped, $total total"
exit [expr {$failed > 0 || $total == 0}]
