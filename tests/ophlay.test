# ----------------------------------------------------------------------
# ophlay.test   Options, output and placement of the primitives
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ophlay]
package require ophlay

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ---- helpers -----------------------------------------------------------

proc centroids {rows branches} {
    set result {}
    for {set branch 0} {$branch < $branches} {incr branch} {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach row $rows y [lsearch -all $rows *] {
            foreach slot $row x [lsearch -all $row *] {
                if {$slot == $branch} {
                    set sum_x [expr {$sum_x + $x}]
                    set sum_y [expr {$sum_y + $y}]
                    incr count
                }
            }
        }
        lappend result [format %.3f [expr {$sum_x / $count}]] \
            [format %.3f [expr {$sum_y / $count}]]
    }
    return $result
}

# ---- bad input: mirror -------------------------------------------------

test mirror-dev-nokit {a made-up kit device} -body {
    refused -dev {ophlay::mirror -dev nokit_nmos -w 2 -l 2}
} -result $ok

test mirror-dev-low-voltage {a kit device that ophlay does not draw} -setup {
    set dir [scratch]
} -body {
    set code [catch {ophlay::mirror -dev sg13_lv_nmos -w 2 -l 2} message]
    list $code [string match "*is not a device that ophlay draws*" $message] \
        [string match "*kit*" $message] [written $dir]
} -result {1 1 0 {}}

test mirror-ratio-letter {ratio 1:x} -body {
    refused -ratio {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:x}
} -result $ok

test mirror-ratio-single {one branch} -body {
    refused -ratio {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 4}
} -result $ok

test mirror-ratio-zero {a branch of no units} -body {
    refused -ratio {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 0:1}
} -result $ok

test mirror-ratio-branches {nine branches, one past the limit} -body {
    refused -ratio {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:1:1:1:1:1:1:1:1}
} -result $ok

test mirror-ratio-units {65 units, one past the limit} -body {
    refused -ratio {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 32:33}
} -result $ok

test mirror-w-below {width one grid step below the model's range} -body {
    refused -w {ophlay::mirror -dev sg13_hv_nmos -w 0.295 -l 2}
} -result $ok

test mirror-w-above {width one grid step above the model's range} -body {
    refused -w {ophlay::mirror -dev sg13_hv_nmos -w 10.005 -l 2}
} -result $ok

test mirror-w-grid {width off the 5 nm grid} -body {
    refused -w {ophlay::mirror -dev sg13_hv_nmos -w 2.003 -l 2}
} -result $ok

test mirror-w-text {width that is not a number} -body {
    refused -w {ophlay::mirror -dev sg13_hv_nmos -w wide -l 2}
} -result $ok

test mirror-l-nmos-below {NMOS length one grid step below 0.45 um} -body {
    refused -l {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 0.445}
} -result $ok

test mirror-l-pmos-below {PMOS length one grid step below 0.40 um} -body {
    refused -l {ophlay::mirror -dev sg13_hv_pmos -w 2 -l 0.395}
} -result $ok

test mirror-l-above {length one grid step above 10 um} -body {
    refused -l {ophlay::mirror -dev sg13_hv_pmos -w 2 -l 10.005}
} -result $ok

test mirror-ring-ntap-nmos {ntap ring around an NMOS array} -body {
    refused -ring {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ring ntap}
} -result $ok

test mirror-ring-psub-pmos {psub ring around a PMOS array} -body {
    refused -ring {ophlay::mirror -dev sg13_hv_pmos -w 2 -l 2 -ring psub}
} -result $ok

test mirror-ring-unknown {unknown ring type} -body {
    refused -ring {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ring nokit}
} -result $ok

test mirror-dummies-above {five dummies, one past the limit} -body {
    refused -dummies {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -dummies 5}
} -result $ok

test mirror-dummies-negative {negative dummies} -body {
    refused -dummies {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -dummies -1}
} -result $ok

test mirror-dummies-fraction {fractional dummies} -body {
    refused -dummies {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -dummies 1.5}
} -result $ok

test mirror-diode {diode other than 0 or 1} -body {
    refused -diode {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -diode 2}
} -result $ok

test mirror-name {name that is no identifier} -body {
    refused -name {ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -name 9lives}
} -result $ok

test mirror-unknown-option {unknown option} -body {
    refused -width {ophlay::mirror -dev sg13_hv_nmos -width 2 -l 2}
} -result $ok

test mirror-missing-value {option without a value} -body {
    refused -l {ophlay::mirror -dev sg13_hv_nmos -w 2 -l}
} -result $ok

test mirror-missing-option {required option left out} -body {
    refused -l {ophlay::mirror -dev sg13_hv_nmos -w 2}
} -result $ok

# ---- bad input: ring ---------------------------------------------------

test ring-around-unknown {ring around a cell that was never built} -body {
    refused -around {ophlay::ring -type psub -around nokit_cell}
} -result $ok

test ring-ntap-nmos {ntap ring around an NMOS mirror} -setup {
    set dir [scratch]
    set cell [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2]
} -body {
    refused -type [list ophlay::ring -type ntap -around $cell] $dir
} -result $ok

test ring-psub-pmos {psub ring around a PMOS mirror} -setup {
    set dir [scratch]
    set cell [ophlay::mirror -dev sg13_hv_pmos -w 1 -l 0.5 -ratio 1:2]
} -body {
    refused -type [list ophlay::ring -type psub -around $cell] $dir
} -result $ok

test ring-type-unknown {unknown ring type} -body {
    refused -type {ophlay::ring -type nokit -around nokit_cell}
} -result $ok

test ring-earlier-files {a refused call leaves earlier files as they were} -setup {
    set dir [scratch]
    set cell [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2 -name kept]
} -body {
    refused -name {ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:x -name kept} $dir
} -result {1 1 0 1}

# ---- accepted limits ---------------------------------------------------

test mirror-limits-nmos {smallest NMOS unit the models take} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::mirror -dev sg13_hv_nmos -w 0.3 -l 0.45 -ratio 1:2 -ring psub]
    llength [written $dir]
} -result 9

test mirror-limits-pmos {smallest PMOS length, most dummies} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::mirror -dev sg13_hv_pmos -w 0.3 -l 0.4 -ratio 1:1 -dummies 4]
    list $cell [llength [written $dir]]
} -result {mirror_p_w0p3_l0p4_r1_1_d4 5}

test files-named {a ringed call writes the three files and the GDS of both cells} -setup {
    set dir [scratch]
} -body {
    ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2 -ring psub -name named
    set names {}
    foreach file [written $dir] {
        lappend names [file tail [file dirname $file]]/[file tail $file]
    }
    lsearch -all -inline -not $names mag/sg13_hv_nmos_*
} -result {gds/named.gds gds/named_core.gds mag/named.mag mag/named_core.mag manifest/named.json manifest/named_core.json spice/named.spice spice/named_core.spice}

# ---- determinism and ports ---------------------------------------------

test repeat-identical {the same call twice gives identical files} -setup {
    set dir [scratch]
} -body {
    ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub
    set first [contents [written $dir]]
    after 1100
    ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub
    set second [contents [written $dir]]
    list [expr {[llength $first] / 2}] [expr {$first eq $second}]
} -result {9 1}

test ports-order-ring {port numbers follow the .subckt line} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2:2 -ring psub]
    set mag [mag_ports [file join $dir mag $cell.mag]]
    set spice [subckt_ports [file join $dir spice $cell.spice]]
    list $mag [expr {$mag eq $spice}]
} -result {{D1 D2 D3 S B} 1}

test ports-order-gate {a mirror without diode has a gate port} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::mirror -dev sg13_hv_pmos -w 1 -l 0.5 -ratio 1:1 -diode 0]
    set mag [mag_ports [file join $dir mag $cell.mag]]
    list $mag [expr {$mag eq [subckt_ports [file join $dir spice $cell.spice]]}]
} -result {{D1 D2 G S} 1}

# ---- unit order --------------------------------------------------------

test order-one-row {one odd branch takes the centre} -body {
    list [ophlay::centroid_rows {1 4}] [ophlay::centroid_rows {4 1}]
} -result {{{1 1 0 1 1}} {{0 0 1 0 0}}}

test order-two-rows {two odd branches need a turned second row} -body {
    ophlay::centroid_rows {1 1}
} -result {{0 1} {1 0}}

test order-centroids {every branch sits at the array centre} -body {
    set bad {}
    foreach counts {{1 4} {4 1} {1 1} {1 2 2} {2 2 1} {3 5} {1 1 2} {2 3} {1 8} {3 3 3}} {
        set rows [ophlay::centroid_rows $counts]
        set centre_x [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
        set centre_y [expr {([llength $rows] - 1) / 2.0}]
        foreach {x y} [centroids $rows [llength $counts]] {
            if {abs($x - $centre_x) > 1e-9 || abs($y - $centre_y) > 1e-9} {
                lappend bad $counts
            }
        }
    }
    set bad
} -result {}

test order-counts {each branch gets its share of units} -body {
    list [ophlay::branch_units [ophlay::centroid_rows {1 4}] 2] \
        [ophlay::branch_units [ophlay::centroid_rows {1 1 2}] 3]
} -result {{1 4} {2 2 4}}

unset -nocomplain ::env(OPHLAY_BUILD)
