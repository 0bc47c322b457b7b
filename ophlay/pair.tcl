# ----------------------------------------------------------------------
# pair.tcl   Matched pair in one row, equal wiring per side
# ----------------------------------------------------------------------

namespace eval ophlay {}

# ---- call --------------------------------------------------------------

proc ophlay::pair {args} {
    set call pair
    set opts [ophlay::options $call $args {
        -dev      {}
        -w        {}
        -l        {}
        -pattern  ABBA
        -dummies  0
        -ring     none
        -name     {}
    }]
    ophlay::required $call $opts {-dev -w -l}

    set dev [dict get $opts -dev]
    set info [ophlay::device $call -dev $dev {n p}]
    set kind [dict get $info kind]
    set w [ophlay::size $call -w [dict get $opts -w] \
        [dict get $info wmin] [dict get $info wmax]]
    set l [ophlay::size $call -l [dict get $opts -l] \
        [dict get $info lmin] [dict get $info lmax]]
    set pattern [ophlay::pattern $call -pattern [dict get $opts -pattern]]

    set dummies [ophlay::integer $call -dummies [dict get $opts -dummies] 0 4]
    set ring [ophlay::ring_option $call [dict get $opts -ring] $kind pair]

    # names
    set name [dict get $opts -name]
    if {$name ne ""} {
        ophlay::cellname_ok $call -name $name
        set base $name
    } else {
        set base [format pair_%s_w%s_l%s_%s_d%d $kind \
            [ophlay::tag $w] [ophlay::tag $l] $pattern $dummies]
        if {$ring ne "none"} {
            append base _$ring
        }
    }
    set core $base
    set tie [expr {$kind eq "n" ? "psub" : "ntap"}]
    if {$ring ne "none"} {
        set core ${base}_core
        set tie none
    }

    # draw and write
    set text "ophlay::pair $args"
    set layout [ophlay::pair_draw $core $dev $w $l $pattern $dummies $tie]
    ophlay::pair_write $core $dev $w $l $pattern $dummies $layout $text \
        [dict merge $opts [dict create -w $w -l $l]]
    if {$ring eq "none"} {
        return $core
    }
    return [ophlay::ring_draw $base $ring $core $text]
}

# A matched pair has as many units of A as of B, one letter a unit.
proc ophlay::pattern {call option value} {
    if {![regexp {^[AB]*$} $value]} {
        error "ophlay: $call: $option $value holds a letter other than A and B"
    }
    set units [string length $value]
    if {$units < 2 || $units > 32} {
        error "ophlay: $call: $option $value has length $units, not 2 to 32"
    }
    set count_a [regexp -all A $value]
    set count_b [regexp -all B $value]
    if {$count_a != $count_b} {
        error "ophlay: $call: $option $value has $count_a A and $count_b B,\
            which must be equal"
    }
    return $value
}

# ---- layout ------------------------------------------------------------

proc ophlay::pair_draw {cell dev w l pattern dummies tie} {
    set unit [ophlay::unit_device $dev $w $l]
    ophlay::fresh_cell $cell

    set geometry [ophlay::unit_geometry $w $l]
    dict with geometry {}

    # tracks
    # Drains below the row and gates above it, A nearer the devices on
    # both sides. Every stub of either side runs to the farther track, so
    # that A and B carry the same Metal2. A second source track beyond DB
    # gives DB the same neighbours as DA, so both drains see equal
    # coupling, and every source stub runs on to reach it.
    set slots [concat [lrepeat $dummies D] [split $pattern {}] [lrepeat $dummies D]]
    set columns [llength $slots]
    set source [expr {-$body - 0.65}]
    set drains [dict create A [expr {$source - 0.6}] B [expr {$source - 1.2}]]
    set shield [expr {$source - 1.8}]
    set gates [dict create A [expr {$body + 0.65}] B [expr {$body + 1.25}]]
    set drain_end [dict get $drains B]
    set gate_end [dict get $gates B]
    set row_right [expr {($columns - 1) * $pitch + $stub_out}]
    set left [expr {-$stub_out - 0.4}]
    set right [expr {$row_right + 0.4}]

    # units, stubs and gate stubs
    set row_dummies {}
    set instance 0
    foreach slot $slots {
        set x [expr {$instance * $pitch}]
        incr instance
        ophlay::place $unit unit$instance $x 0

        if {$slot eq "D"} {
            foreach side {-1 1} {
                ophlay::source_stub $geometry $x $side $source $shield
            }
            lappend row_dummies [ophlay::dummy_tie $geometry $x 0 1]
            continue
        }
        ophlay::source_stub $geometry $x -1 $source $shield
        ophlay::unit_stub $geometry $x 0 1 1 [dict get $drains $slot] $drain_end
        ophlay::gate_pad $geometry $x 0 1
        ophlay::rect m2 [expr {$x - 0.1}] $pad_low [expr {$x + 0.1}] [expr {$gate_end + 0.15}]
        ophlay::via via2 $x [dict get $gates $slot]
    }

    # tracks on Metal3
    foreach y [list $source {*}[dict values $drains] $shield {*}[dict values $gates]] {
        ophlay::track $y $left $right
    }

    # body tie
    # An unringed pair carries its own tap beyond the gate tracks, since
    # the kit's latch-up rules want a tie within 20 um of every device.
    if {$tie ne "none"} {
        set strip_low [expr {$gate_end + 0.5}]
        set strip_high [expr {$strip_low + 0.36}]
        if {$tie eq "ntap"} {
            # One well over the units' own wells and the strip, 0.62 um
            # beyond every diffusion as the generator draws it.
            ophlay::rect nwell [expr {-$stub_out - 0.67}] [expr {-$hw - 0.715}] \
                [expr {$row_right + 0.67}] [expr {$strip_high + 0.62}]
        }
        ophlay::tap_strip $tie -$stub_out $strip_low $row_right $strip_high
    }

    # ports, labelled at the right end of their tracks
    set pins [list \
        [list DA m3 [expr {$right - 0.1}] [dict get $drains A]] \
        [list DB m3 [expr {$right - 0.1}] [dict get $drains B]] \
        [list GA m3 [expr {$right - 0.1}] [dict get $gates A]] \
        [list GB m3 [expr {$right - 0.1}] [dict get $gates B]] \
        [list S  m3 [expr {$right - 0.1}] $source]]
    if {$tie ne "none"} {
        lappend pins [list B m1 [expr {$row_right - 0.15}] [expr {($strip_low + $strip_high) / 2.0}]]
    }
    ophlay::pins $pins
    set ports {}
    foreach pin $pins {
        lappend ports [lindex $pin 0]
    }

    return [dict create unit $unit ports $ports pins $pins tie $tie \
        dummy_gates [list [list [lrange $row_dummies 0 [expr {$dummies - 1}]] \
            [lrange $row_dummies $dummies end]]]]
}

proc ophlay::source_stub {geometry x side source shield} {
    ophlay::unit_stub $geometry $x 0 1 $side $source $shield
    ophlay::via via2 [expr {$x + $side * ([dict get $geometry stub_in] + 0.1)}] $shield
}

# ---- files -------------------------------------------------------------

proc ophlay::pair_write {cell dev w l pattern dummies layout text opts} {
    set ports [dict get $layout ports]
    set bulk [ophlay::bulk_net $dev]
    set units [expr {[string length $pattern] / 2}]

    # netlist
    set lines {}
    foreach side {A B} {
        lappend lines [format "XM%s D%s G%s S %s %s w=%su l=%su ng=1 m=%d" \
            $side $side $side $bulk $dev [ophlay::snap $w] [ophlay::snap $l] $units]
    }
    if {$dummies > 0} {
        lappend lines [ophlay::dummy_line $dev $w $l $bulk [expr {2 * $dummies}]]
    }
    set netlist [ophlay::netlist $cell $ports $lines]

    # manifest
    set sides {}
    foreach side {A B} {
        lappend sides [json::write object \
            name  [json::write string $side] \
            net   [json::write string D$side] \
            gate  [json::write string G$side] \
            units $units]
    }
    set fields [concat \
        [ophlay::manifest_head $cell pair $text $opts $dev $ports [dict get $layout pins]] \
        [list \
            dummies   [ophlay::json_dummies S $dummies [dict get $layout dummy_gates]] \
            rows      [ophlay::json_list [list $pattern]] \
            branches  [json::write array {*}$sides] \
            devices   [ophlay::json_devices \
                           [expr {[string length $pattern] + 2 * $dummies}] 0]]]
    set tie [dict get $layout tie]
    if {$tie ne "none"} {
        lappend fields bulk [json::write object \
            type [json::write string $tie] net [json::write string $bulk]]
    }
    set manifest [ophlay::manifest $cell $fields]

    ophlay::save_cell $cell [list [dict get $layout unit]]
    ophlay::write_text [ophlay::path spice $cell] $netlist
    ophlay::write_text [ophlay::path manifest $cell] $manifest
}
