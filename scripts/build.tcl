# ----------------------------------------------------------------------
# build.tcl   Builds every cell script in one Magic run
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ophlay]
package require ophlay

# cell scripts, all or those named in OPHLAY_CELLS
if {[info exists env(OPHLAY_CELLS)] && $env(OPHLAY_CELLS) ne ""} {
    set scripts {}
    foreach name $env(OPHLAY_CELLS) {
        lappend scripts [file join $root cells $name.tcl]
    }
} else {
    set scripts [lsort [glob -directory [file join $root cells] *.tcl]]
}

set failed 0
foreach script $scripts {
    if {[catch {source $script} result]} {
        puts "ophlay build: FAILED [file tail $script]: $result"
        incr failed
    } else {
        puts "ophlay build: built [file tail $script]: $result"
    }
}
puts "ophlay build: [llength $scripts] scripts, $failed failed"
exit [expr {$failed > 0}]
