# ----------------------------------------------------------------------
# capbank.test   Options, placement and files of the capacitor bank
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ophlay]
package require ophlay

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ---- helpers -------------------------------------------------------------

# Offset of each group's mean position from the array centre, in units.
proc group_offsets {grid groups} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set result {}
    for {set group 0} {$group < $groups} {incr group} {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach row $grid y [lsearch -all $grid *] {
            foreach slot $row x [lsearch -all $row *] {
                if {$slot == $group} {
                    set sum_x [expr {$sum_x + $x}]
                    set sum_y [expr {$sum_y + $y}]
                    incr count
                }
            }
        }
        lappend result [format %.3f [expr {$sum_x / $count - ($columns - 1) / 2.0}]] \
            [format %.3f [expr {$sum_y / $count - ($rows - 1) / 2.0}]]
    }
    return $result
}

proc group_counts {grid groups} {
    set counts [lrepeat $groups 0]
    foreach row $grid {
        foreach slot $row {
            lset counts $slot [expr {[lindex $counts $slot] + 1}]
        }
    }
    return $counts
}

# ---- bad input ---------------------------------------------------------

test capbank-dev-nokit {a made-up kit capacitor} -body {
    refused -dev {ophlay::capbank -dev nokit_cap -units 4}
} -result $ok

test capbank-dev-mos {a transistor is not a capacitor} -body {
    refused -dev {ophlay::capbank -dev sg13_hv_nmos -units 4}
} -result $ok

test mirror-dev-cap {a capacitor is not a mirror device} -body {
    refused -dev {ophlay::mirror -dev cap_cmim -w 2 -l 2}
} -result $ok

test capbank-ratio-short {groups one unit short of -units} -body {
    refused -ratio {ophlay::capbank -dev cap_cmim -units 8 -ratio 1:1:2:3}
} -result $ok

test capbank-ratio-long {groups one unit over -units} -body {
    refused -ratio {ophlay::capbank -dev cap_cmim -units 8 -ratio 1:1:2:5}
} -result $ok

test capbank-ratio-letter {ratio 1:x} -body {
    refused -ratio {ophlay::capbank -dev cap_cmim -units 2 -ratio 1:x}
} -result $ok

test capbank-ratio-zero {a group of no units} -body {
    refused -ratio {ophlay::capbank -dev cap_cmim -units 2 -ratio 0:2}
} -result $ok

test capbank-ratio-groups {seven groups, one past the limit} -body {
    refused -ratio {ophlay::capbank -dev cap_cmim -units 7 -ratio 1:1:1:1:1:1:1}
} -result $ok

test capbank-centroid-odd {two odd groups cannot both take the centre} -body {
    refused -centroid {ophlay::capbank -dev cap_cmim -units 8 -ratio 1:1:2:4 -centroid}
} -result $ok

test capbank-units-zero {no units} -body {
    refused -units {ophlay::capbank -dev cap_cmim -units 0}
} -result $ok

test capbank-units-above {65 units, one past the limit} -body {
    refused -units {ophlay::capbank -dev cap_cmim -units 65}
} -result $ok

test capbank-w-below {side one grid step below the kit's 1.14 um} -body {
    refused -w {ophlay::capbank -dev cap_cmim -w 1.135 -l 2 -units 1}
} -result $ok

test capbank-l-below {length one grid step below the kit's 1.14 um} -body {
    refused -l {ophlay::capbank -dev cap_cmim -w 2 -l 1.135 -units 1}
} -result $ok

test capbank-area-below {1.14 um square, 0.0004 um2 below the least MIM area} -body {
    refused -w {ophlay::capbank -dev cap_cmim -w 1.14 -l 1.14 -units 1}
} -result $ok

test capbank-area-above {one grid step of length past the greatest MIM area} -body {
    refused -l {ophlay::capbank -dev cap_cmim -w 75 -l 75.005 -units 1}
} -result $ok

test capbank-w-grid {side off the 5 nm grid} -body {
    refused -w {ophlay::capbank -dev cap_cmim -w 5.002 -units 1}
} -result $ok

test capbank-dummies {dummies other than edge or none} -body {
    refused -dummies {ophlay::capbank -dev cap_cmim -units 4 -dummies ring}
} -result $ok

test capbank-missing-units {required -units left out} -body {
    refused -units {ophlay::capbank -dev cap_cmim}
} -result $ok

test capbank-centroid-value {-centroid takes no value} -body {
    refused {unknown option 1} {ophlay::capbank -dev cap_cmim -units 4 -centroid 1}
} -result $ok

# ---- accepted limits ---------------------------------------------------

test capbank-area-least {1.14 by 1.145 um, just above the least area} -setup {
    set dir [scratch]
} -body {
    list [ophlay::capbank -dev cap_cmim -w 1.14 -l 1.145 -units 2 -dummies edge] \
        [llength [written $dir]]
} -result {capbank_w1p14_l1p145_n2_edge 5}

test capbank-area-greatest {75 um square, exactly the greatest area} -setup {
    set dir [scratch]
} -body {
    ophlay::capbank -dev cap_cmim -w 75 -l 75 -units 1
} -result capbank_w75_l75_n1

test capbank-groups-six {six groups are drawn} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::capbank -dev cap_cmim -w 2 -l 2 -units 6 -ratio 1:1:1:1:1:1]
    mag_ports [file join $dir mag $cell.mag]
} -result {T1 T2 T3 T4 T5 T6 C}

# ---- placement ---------------------------------------------------------

test placement-shape {the most nearly square array} -body {
    set shapes {}
    foreach units {1 4 7 8 9 12 16 64} {
        lappend shapes [ophlay::cap_shape $units]
    }
    set shapes
} -result {{1 1} {2 2} {7 1} {4 2} {3 3} {4 3} {4 4} {8 8}}

test placement-order {without -centroid the groups fill in order} -body {
    ophlay::cap_placement {1 1 2 4} 0
} -result {{0 1 2 2} {3 3 3 3}}

test placement-centroid {every group centred, every unit placed} -body {
    set bad {}
    foreach counts {{8} {4 4} {2 2 4 8} {1 2} {3 6} {1 2 2 4} {2 6} {6 2} {1 4 4} {5 4} {4 5}} {
        set grid [ophlay::cap_placement $counts 1]
        set groups [llength $counts]
        if {[group_counts $grid $groups] ne $counts} {
            lappend bad $counts
        }
        foreach offset [group_offsets $grid $groups] {
            if {$offset != 0} {
                lappend bad $counts
                break
            }
        }
    }
    set bad
} -result {}

test placement-odd-centre {an odd group takes the centre unit} -body {
    ophlay::cap_placement {1 2} 1
} -result {{1 0 1}}

# ---- files and ports ---------------------------------------------------

test capbank-files {a call writes its files and those of its unit} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::capbank -dev cap_cmim -units 4 -dummies edge]
    set names {}
    foreach file [written $dir] {
        lappend names [file tail [file dirname $file]]/[file tail $file]
    }
    set names
} -result {gds/capbank_w5_l5_n4_edge.gds mag/capbank_unit_w5_l5.mag mag/capbank_w5_l5_n4_edge.mag manifest/capbank_w5_l5_n4_edge.json spice/capbank_w5_l5_n4_edge.spice}

test capbank-netlist {top plate first, one line a group, shorted dummies} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::capbank -dev cap_cmim -w 4 -l 3 -units 8 -ratio 2:6 -dummies edge -name bank]
    set channel [open [file join $dir spice bank.spice]]
    set text [read $channel]
    close $channel
    set text
} -result {* bank
.subckt bank T1 T2 C
XC1 T1 C cap_cmim w=4.000u l=3.000u m=2
XC2 T2 C cap_cmim w=4.000u l=3.000u m=6
XCDUMMY C C cap_cmim w=4.000u l=3.000u m=16
.ends bank
}

test capbank-ports {port numbers follow the .subckt line} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::capbank -dev cap_cmim -units 8 -ratio 1:1:2:4 -dummies edge]
    set mag [mag_ports [file join $dir mag $cell.mag]]
    list $mag [expr {$mag eq [subckt_ports [file join $dir spice $cell.spice]]}]
} -result {{T1 T2 T3 T4 C} 1}

test capbank-repeat {the same call twice gives identical files} -setup {
    set dir [scratch]
} -body {
    ophlay::capbank -dev cap_cmim -units 8 -centroid -dummies edge
    set first [contents [written $dir]]
    after 1100
    ophlay::capbank -dev cap_cmim -units 8 -centroid -dummies edge
    set second [contents [written $dir]]
    list [expr {[llength $first] / 2}] [expr {$first eq $second}]
} -result {5 1}

unset -nocomplain ::env(OPHLAY_BUILD)
