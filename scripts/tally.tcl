# ----------------------------------------------------------------------
# tally.tcl   Closing count of the Tcl and Python unit tests
# ----------------------------------------------------------------------

proc read_log {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set passed 0
set failed 0
set misses 0
set status 0
lassign $argv tcl_log py_log

# tcltest, inside Magic
set text [read_log $tcl_log]
if {[regexp {tcl tests: (\d+) passed, (\d+) failed} $text -> count_passed count_failed]} {
    incr passed $count_passed
    incr failed $count_failed
} else {
    puts "tally: no closing line in $tcl_log, counted as one failure"
    incr failed
}

# pytest; a listed miss is an expected failure
set text [read_log $py_log]
set summary [lindex [regexp -all -inline -line {^=*\s*\d+ (?:passed|failed|xfailed|error).*$} $text] end]
if {$summary eq ""} {
    puts "tally: no closing line in $py_log, counted as one failure"
    incr failed
} else {
    foreach {-> count word} [regexp -all -inline {(\d+) (passed|failed|xfailed|xpassed|errors?|skipped)} $summary] {
        switch -- $word {
            passed  { incr passed $count }
            xfailed { incr misses $count }
            default { incr failed $count }
        }
    }
}

if {$misses > 0} {
    puts "listed misses (expected failures, see tests/MISSES.rst): $misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
