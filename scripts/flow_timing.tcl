# ----------------------------------------------------------------------
# flow_timing.tcl   One mirror call against one bare unit device
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ophlay]
package require ophlay

set env(OPHLAY_BUILD) [file join $root build timing]
set repeats 20

# Both sides start without the unit in memory, so each draws it afresh.
proc average {repeats script} {
    set total 0
    for {set index 0} {$index < $repeats} {incr index} {
        foreach cell [cellname list allcells] {
            if {[string match sg13_hv_* $cell] || [string match mirror_* $cell]} {
                ophlay::forget $cell
            }
        }
        set start [::tcl::clock::microseconds]
        uplevel #0 $script
        incr total [expr {[::tcl::clock::microseconds] - $start}]
    }
    return [expr {$total / double($repeats) / 1000.0}]
}

set mirror [average $repeats {
    ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub
}]
set bare [average $repeats {
    magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 2 nf 1 m 1 guard 0 \
        topc 1 botc 0 full_metal 1
}]

puts [format "flow timing: %d repeats" $repeats]
puts [format "flow timing: ophlay::mirror (1:4, 1 dummy, psub ring) %.1f ms" $mirror]
puts [format "flow timing: magic::gencell_makecell of one unit     %.1f ms" $bare]
puts [format "flow timing: ratio %.1f" [expr {$mirror / $bare}]]
exit 0
