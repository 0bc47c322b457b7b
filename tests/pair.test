# ----------------------------------------------------------------------
# pair.test   Options, output and row order of the pair
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ophlay]
package require ophlay

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ---- helpers -----------------------------------------------------------

proc manifest_of {cell} {
    return [json::json2dict [ophlay::read_manifest $cell]]
}

# ---- bad input ---------------------------------------------------------

test pair-pattern-letter {a pattern with a third letter} -body {
    refused -pattern {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern ABCA}
} -result $ok

test pair-pattern-lower {a pattern in lower case} -body {
    refused -pattern {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern abba}
} -result $ok

test pair-pattern-unequal {one unit of A against two of B} -body {
    refused -pattern {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern ABB}
} -result $ok

test pair-pattern-33 {33 letters, one past the limit} -body {
    refused -pattern [list ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 \
        -pattern [string repeat AB 16]A]
} -result $ok

test pair-pattern-34 {34 letters with equal counts} -body {
    refused -pattern [list ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 \
        -pattern [string repeat AB 17]]
} -result $ok

test pair-pattern-single {one letter} -body {
    refused -pattern {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern A}
} -result $ok

test pair-pattern-empty {no letter} -body {
    refused -pattern {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern {}}
} -result $ok

test pair-dev-nokit {a made-up kit device} -body {
    refused -dev {ophlay::pair -dev nokit_pmos -w 2 -l 2}
} -result $ok

test pair-ring-ntap-nmos {ntap ring around an NMOS pair} -body {
    refused -ring {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -ring ntap}
} -result $ok

test pair-ring-psub-pmos {psub ring around a PMOS pair} -body {
    refused -ring {ophlay::pair -dev sg13_hv_pmos -w 2 -l 2 -ring psub}
} -result $ok

test pair-dummies-above {five dummies, one past the limit} -body {
    refused -dummies {ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -dummies 5}
} -result $ok

test pair-w-below {width one grid step below the model's range} -body {
    refused -w {ophlay::pair -dev sg13_hv_pmos -w 0.295 -l 1}
} -result $ok

test pair-l-nmos-below {NMOS length one grid step below 0.45 um} -body {
    refused -l {ophlay::pair -dev sg13_hv_nmos -w 2 -l 0.445}
} -result $ok

test pair-missing-option {required option left out} -body {
    refused -l {ophlay::pair -dev sg13_hv_nmos -w 2}
} -result $ok

test pair-earlier-files {a refused call leaves earlier files as they were} -setup {
    set dir [scratch]
    ophlay::pair -dev sg13_hv_pmos -w 1 -l 0.5 -pattern AB -name kept
} -body {
    refused -pattern {ophlay::pair -dev sg13_hv_pmos -w 1 -l 0.5 -pattern ABA -name kept} $dir
} -result $ok

# ---- accepted limits ---------------------------------------------------

test pair-pattern-32 {32 letters, the most a row takes} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::pair -dev sg13_hv_nmos -w 0.3 -l 0.45 -pattern [string repeat ABBA 8]]
    list [string length [lindex [dict get [manifest_of $cell] rows] 0]] [llength [written $dir]]
} -result {32 5}

test pair-limits-pmos {smallest PMOS unit, most dummies, ringed} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::pair -dev sg13_hv_pmos -w 0.3 -l 0.4 -pattern AB -dummies 4 -ring ntap]
    list $cell [llength [written $dir]]
} -result {pair_p_w0p3_l0p4_AB_d4_ntap 9}

test pair-default-name {the default name and pattern} -setup {
    set dir [scratch]
} -body {
    ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -dummies 1
} -result pair_p_w8_l1_ABBA_d1

# ---- ports, repeats and rows -------------------------------------------

test pair-ports-bare {port numbers follow the .subckt line, strip as B} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::pair -dev sg13_hv_nmos -w 1 -l 0.5 -pattern ABAB -dummies 1]
    set mag [mag_ports [file join $dir mag $cell.mag]]
    list $mag [expr {$mag eq [subckt_ports [file join $dir spice $cell.spice]]}] \
        [dict get [manifest_of $cell] bulk type]
} -result {{DA DB GA GB S B} 1 psub}

test pair-ports-ring {port numbers follow the .subckt line, ring as B} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::pair -dev sg13_hv_pmos -w 1 -l 0.5 -pattern ABBA -ring ntap]
    set mag [mag_ports [file join $dir mag $cell.mag]]
    set core [mag_ports [file join $dir mag ${cell}_core.mag]]
    list $mag [expr {$mag eq [subckt_ports [file join $dir spice $cell.spice]]}] $core \
        [dict exists [manifest_of ${cell}_core] bulk]
} -result {{DA DB GA GB S B} 1 {DA DB GA GB S} 0}

test pair-repeat-identical {the same call twice gives identical files} -setup {
    set dir [scratch]
} -body {
    ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -pattern ABBA -dummies 1 -ring ntap
    set first [contents [written $dir]]
    after 1100
    ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -pattern ABBA -dummies 1 -ring ntap
    set second [contents [written $dir]]
    list [expr {[llength $first] / 2}] [expr {$first eq $second}]
} -result {9 1}

test pair-row-order {the manifest's row is the pattern as written} -setup {
    set dir [scratch]
} -body {
    set rows {}
    foreach pattern {ABBA ABAB AB BAAB ABBAABBA BBAA} {
        set cell [ophlay::pair -dev sg13_hv_nmos -w 1 -l 0.5 -pattern $pattern]
        lappend rows [expr {[dict get [manifest_of $cell] rows] eq [list $pattern]}]
    }
    set rows
} -result {1 1 1 1 1 1}

test pair-netlist {one line a side and one for the dummies} -setup {
    set dir [scratch]
} -body {
    set cell [ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern ABBAABBA -dummies 2]
    dict get [ophlay::netlist_devices [file join $dir spice $cell.spice]] lines
} -result {{XMA DA GA S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=4} {XMB DB GB S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=4} {XMDUMMY S S S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=4}}

unset -nocomplain ::env(OPHLAY_BUILD)
