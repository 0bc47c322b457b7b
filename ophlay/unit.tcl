# ----------------------------------------------------------------------
# unit.tcl   Unit wiring shared by the transistor arrays
# ----------------------------------------------------------------------

namespace eval ophlay {}

# ---- unit geometry -----------------------------------------------------

# Offsets in um from the centre of one unit drawn by the kit's generator
# with nf 1, topc 1 and botc 0. The unit's own Metal2 covers its source
# and drain contacts from stub_low to stub_high and its gate contact from
# pad_low to pad_high.
proc ophlay::unit_geometry {w l} {
    set hl [expr {$l / 2.0}]
    set hw [expr {$w / 2.0}]
    return [dict create \
        hl        $hl \
        hw        $hw \
        stub_in   [expr {$hl + 0.09}] \
        stub_out  [expr {$hl + 0.29}] \
        stub_low  [expr {-($hw + 0.065)}] \
        stub_high [expr {$hw - 0.125}] \
        pad_half  [expr {$hl - 0.11}] \
        pad_low   [expr {$hw - 0.02}] \
        pad_high  [expr {$hw + 0.27}] \
        pad_mid   [expr {$hw + 0.125}] \
        body      [expr {$hw + 0.275}] \
        pitch     [expr {$l + 1.28}]]
}

# ---- stubs and pads ----------------------------------------------------

# Source or drain stub on Metal2 from the unit to a Metal3 track, with
# its Via2 at target. A longer stub runs on to reach without a via.
# The stub runs 0.2 um into the contact column, because the generator's
# own Metal2 there starts 0.105 um later at the least PMOS length.
proc ophlay::unit_stub {geometry x y flip side target {reach {}}} {
    if {$reach eq ""} {
        set reach $target
    }
    set x0 [expr {$x + $side * [dict get $geometry stub_in]}]
    set x1 [expr {$x + $side * [dict get $geometry stub_out]}]
    set stub_end [expr {$y + $flip * ([dict get $geometry stub_low] + 0.2)}]
    ophlay::rect m2 $x0 [expr {$reach - $flip * 0.15}] $x1 $stub_end
    ophlay::via via2 [expr {($x0 + $x1) / 2.0}] $target
}

# The pad is grown away from the device to the kit's 0.144 um2 Metal2
# area, which short units fall below. Returns the pad's far edge.
proc ophlay::gate_pad {geometry x y flip} {
    dict with geometry {}
    set pad_width [expr {2 * max($pad_half, 0.1)}]
    set pad_reach [expr {max($pad_high, $pad_low + 0.15 / $pad_width)}]
    ophlay::rect m2 [expr {$x - $pad_width / 2}] [expr {$y + $flip * $pad_low}] \
        [expr {$x + $pad_width / 2}] [expr {$y + $flip * $pad_reach}]
    return [expr {$y + $flip * $pad_reach}]
}

# ---- dummies -----------------------------------------------------------

# The dummy's gate pad is tied on Metal2 down its source column to its
# own source stub. Returns the channel box that the manifest records for
# the layout check.
proc ophlay::dummy_tie {geometry x y flip} {
    dict with geometry {}
    set top [expr {$y + $flip * $pad_high}]
    set low [expr {$y + $flip * ($stub_low + 0.1)}]
    ophlay::rect m2 [expr {$x - $stub_out}] $low [expr {$x - $stub_in}] $top
    set band [expr {$y + $flip * $pad_low}]
    ophlay::rect m2 [expr {$x - $stub_in - 0.01}] $band \
        [expr {$x - $pad_half + 0.01}] $top
    return [list [expr {$x - $hl}] [expr {$y - $hw - 0.095 * $flip}] \
        [expr {$x + $hl}] [expr {$y + $hw - 0.095 * $flip}]]
}

proc ophlay::dummy_line {dev w l bulk count} {
    return [format "XMDUMMY S S S %s %s w=%su l=%su ng=1 m=%d" \
        $bulk $dev [ophlay::snap $w] [ophlay::snap $l] $count]
}

# ---- tracks ------------------------------------------------------------

proc ophlay::track {y x0 x1} {
    ophlay::rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# ---- manifest parts ----------------------------------------------------

proc ophlay::json_options {opts} {
    set fields {}
    foreach key [lsort [dict keys $opts]] {
        lappend fields [string range $key 1 end] [ophlay::json_value [dict get $opts $key]]
    }
    return [json::write object {*}$fields]
}

# One entry a row, with the channel boxes of the dummies at each end.
proc ophlay::json_dummies {net dummies dummy_gates} {
    set rows {}
    set row_index 0
    foreach ends $dummy_gates {
        set left {}
        foreach box [lindex $ends 0] {
            lappend left [ophlay::json_box $box]
        }
        set right {}
        foreach box [lindex $ends 1] {
            lappend right [ophlay::json_box $box]
        }
        lappend rows [json::write object \
            row $row_index left $dummies right $dummies \
            left_gates [json::write array {*}$left] \
            right_gates [json::write array {*}$right]]
        incr row_index
    }
    return [json::write object net [json::write string $net] \
        rows [json::write array {*}$rows]]
}

# ---- body ties ---------------------------------------------------------

# One straight tap of diffusion, contacts and Metal1, layered as the
# ring draws its sides.
proc ophlay::tap_strip {type x0 y0 x1 y1} {
    lassign [dict get {psub {hvpsd hvpsc} ntap {hvnsd hvnsc}} $type] diff contact
    foreach layer [list $diff m1 $contact] inset {0 0.05 0.1} {
        ophlay::rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}
