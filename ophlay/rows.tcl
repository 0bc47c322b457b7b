# ----------------------------------------------------------------------
# rows.tcl   Single devices in two rows with net lines
# ----------------------------------------------------------------------

namespace eval ophlay {}

# ---- rows --------------------------------------------------------------

# Draws devices, each one unit of the kit's generator, into the open block:
# NMOS units in one row with their gates up, PMOS units above them turned
# over. A device is {name nmos|pmos w l drain gate source}. Each unit
# stands in a column of its own, in the order of the list, so that no gate
# stub of one row meets one of the other. The source and drain nets of the
# NMOS units get Metal3 lines below their row, those of the PMOS units
# lines above theirs, and the gate nets lines between the rows. A strip
# below the NMOS lines ties the substrate to VSS. The PMOS units share one
# n-well, tied by a strip above their lines to the net of -well.
#
# A line runs from its leftmost via to its rightmost. The line of a net
# that -external lists (every net when it is not given) runs on to the
# right edge, where the block's own wiring takes it; the lines of any
# other net are joined by a Metal4 strap beside its rightmost via. The
# lines of a net that -full lists run from the left edge to the right one,
# so that the two sides of a symmetric circuit get lines of one length.
# The lines of a zone come in the order that their nets first appear,
# outward from the row; -order, a dict of zone (n, g or p) to a list of
# nets, puts the nets it lists first and in its order, so that the nets
# of a symmetric circuit can be given symmetric neighbours.
#
# Returns a dict: taps (each external net to the right ends of its lines,
# on Metal3), box and lines (the block netlist's lines).
proc ophlay::unit_rows {devices x y args} {
    set opts [dict create -well VDD -prefix unit -order {} -external * -full {}]
    foreach {key value} $args {
        if {![dict exists $opts $key]} {
            error "ophlay: internal: unit_rows has no option $key"
        }
        dict set opts $key $value
    }
    set well [dict get $opts -well]
    set order [dict get $opts -order]
    set nmos {}
    set pmos {}
    set columns {}
    foreach device $devices {
        lassign $device name type w l drain gate source
        if {$type ni {nmos pmos}} {
            error "ophlay: internal: device $name is of type $type, not nmos or pmos"
        }
        lappend $type $device
        lappend columns $device
    }
    dict for {zone nets} $order {
        if {$zone ni {n g p}} {
            error "ophlay: internal: line order for zone $zone, not n, g or p"
        }
    }

    set xs {}
    set column_x $x
    set previous {}
    foreach device $columns {
        set l [lindex $device 3]
        if {$previous ne ""} {
            set column_x [expr {$column_x + ($previous + $l) / 2.0 + 1.28}]
        }
        lappend xs [ophlay::snap $column_x]
        set previous $l
    }
    set left [expr {$x - 1.0}]
    set right [expr {[lindex $xs end] + [lindex $columns end 3] / 2.0 + 1.0}]

    # heights of the rows and the lines
    set n_body 0.0
    foreach device $nmos {
        set n_body [expr {max($n_body, [lindex $device 2] / 2.0 + 0.275)}]
    }
    set p_body 0.0
    foreach device $pmos {
        set p_body [expr {max($p_body, [lindex $device 2] / 2.0 + 0.275)}]
    }
    set n_nets {}
    set gate_nets {}
    set p_nets {}
    foreach device $nmos {
        lassign $device name type w l drain gate source
        ophlay::add_once n_nets $drain $source
        ophlay::add_once gate_nets $gate
    }
    foreach device $pmos {
        lassign $device name type w l drain gate source
        ophlay::add_once p_nets $drain $source
        ophlay::add_once gate_nets $gate
    }
    foreach zone {n g p} variable {n_nets gate_nets p_nets} {
        if {[dict exists $order $zone]} {
            set first {}
            foreach net [dict get $order $zone] {
                if {$net in [set $variable]} {
                    lappend first $net
                }
            }
            set rest {}
            foreach net [set $variable] {
                if {$net ni $first} {
                    lappend rest $net
                }
            }
            set $variable [concat $first $rest]
        }
    }
    # The well's line comes last, next to the tie strip above it.
    if {[llength $pmos] > 0} {
        set p_nets [lsearch -all -inline -not -exact $p_nets $well]
        lappend p_nets $well
    }
    set external [dict get $opts -external]
    if {$external eq "*"} {
        set external [lsort -unique [concat $n_nets $gate_nets $p_nets]]
    }
    set full [dict get $opts -full]
    lappend external {*}$full
    # The ties reach the right edge on the lines of VSS and the well.
    lappend external VSS
    if {[llength $pmos] > 0} {
        lappend external $well
    }

    # A VSS strip at the bottom ties the substrate under the NMOS units.
    set n_y [ophlay::snap [expr {$y + 1.0 + 0.6 * ([llength $n_nets] - 1) + 0.65 + $n_body}]]
    set lines {}
    set line_y [expr {$n_y - $n_body - 0.65}]
    foreach net $n_nets {
        dict set lines n $net $line_y
        set line_y [expr {$line_y - 0.6}]
    }
    set line_y [expr {$n_y + $n_body + 0.65}]
    foreach net $gate_nets {
        dict set lines g $net $line_y
        set line_y [expr {$line_y + 0.6}]
    }
    set p_y [ophlay::snap [expr {$line_y - 0.6 + 0.65 + $p_body}]]
    set line_y [expr {$p_y + $p_body + 0.65}]
    foreach net $p_nets {
        dict set lines p $net $line_y
        set line_y [expr {$line_y + 0.6}]
    }
    set top [expr {$line_y - 0.6}]

    # units and their stubs
    # Each line's span grows by the x of every via on it.
    set spans {}
    set netlist {}
    set index 0
    foreach device $columns column_x $xs {
        lassign $device name type w l drain gate source
        set geometry [ophlay::unit_geometry $w $l]
        if {$type eq "nmos"} {
            set zone n
            set flip 1
            set row_y $n_y
            set gate_end [expr {[lindex [dict values [dict get $lines g]] end] + 0.05}]
            set bulk VSS
        } else {
            set zone p
            set flip -1
            set row_y $p_y
            set gate_end [expr {[lindex [dict values [dict get $lines g]] 0] - 0.05}]
            set bulk $well
        }
        ophlay::block_unit sg13_hv_$type $w $l [dict get $opts -prefix][incr index] \
            $column_x $row_y [expr {$flip > 0 ? 0 : "v"}]
        set reach [lindex [dict values [dict get $lines $zone]] end]
        foreach side {-1 1} net [list $source $drain] {
            ophlay::unit_stub $geometry $column_x $row_y $flip $side [dict get $lines $zone $net] $reach
            set via_x [expr {$column_x + $side * ([dict get $geometry stub_in] + 0.1)}]
            ophlay::span_grow spans $zone $net $via_x
        }
        set pad_end [ophlay::gate_pad $geometry $column_x $row_y $flip]
        ophlay::wire m2 $column_x $pad_end $column_x $gate_end 0.2
        ophlay::via via2 $column_x [dict get $lines g $gate]
        ophlay::span_grow spans g $gate $column_x
        lappend netlist [format "X%s %s %s %s %s sg13_hv_%s w=%su l=%su ng=1 m=1" \
            $name $drain $gate $source $bulk $type [ophlay::snap $w] [ophlay::snap $l]]
    }

    # straps of the nets that stay inside
    # A strap stands in the first slot right of its net's rightmost via
    # that no other strap holds over the same heights.
    set straps {}
    set strap_x {}
    foreach net [lsort -unique [concat $n_nets $gate_nets $p_nets]] {
        if {$net in $external} {
            continue
        }
        set ys {}
        set most -1e9
        foreach zone {n g p} {
            if {[dict exists $spans $zone $net]} {
                lappend ys [dict get $lines $zone $net]
                set most [expr {max($most, [lindex [dict get $spans $zone $net] 1])}]
            }
        }
        if {[llength $ys] < 2} {
            continue
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set slot [ophlay::snap [expr {$most + 0.6}]]
        while {1} {
            set free 1
            foreach strap $straps {
                lassign $strap other_x other_low other_high
                if {abs($other_x - $slot) < 0.6 && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            set slot [ophlay::snap [expr {$slot + 0.6}]]
        }
        lappend straps [list $slot $low $high]
        dict set strap_x $net $slot
        ophlay::wire m4 $slot $low $slot $high
        foreach line_y $ys {
            ophlay::via_stack m3 m4 $slot $line_y
        }
    }
    foreach strap $straps {
        set right [expr {max($right, [lindex $strap 0] + 0.6)}]
    }

    # lines
    set taps {}
    foreach zone {n g p} {
        if {![dict exists $lines $zone]} {
            continue
        }
        dict for {net line_y} [dict get $lines $zone] {
            if {[dict exists $spans $zone $net]} {
                lassign [dict get $spans $zone $net] low high
            } else {
                set low [expr {$right - 0.6}]
                set high $low
            }
            set low [expr {$low - 0.3}]
            set high [expr {$high + 0.3}]
            if {$net in $full} {
                set low [expr {$left + 0.15}]
            }
            if {$net in $external} {
                set high $right
                dict lappend taps $net [list $right $line_y]
            } elseif {[dict exists $strap_x $net]} {
                set high [expr {max($high, [dict get $strap_x $net] + 0.3)}]
            }
            ophlay::track $line_y $low $high
        }
    }

    # substrate tie
    ophlay::block_tie psub VSS $left $y $right [expr {$y + 0.36}]
    set tie_x [expr {$right - 0.3}]
    ophlay::via_stack m1 m3 $tie_x [expr {$y + 0.18}]
    dict lappend taps VSS [list $tie_x [expr {$y + 0.18}]]

    # n-well and its tie
    if {[llength $pmos] > 0} {
        set strip_low [expr {$top + 0.5}]
        ophlay::block_tie ntap $well $left $strip_low $right [expr {$strip_low + 0.36}]
        ophlay::rect nwell [expr {$left - 0.62}] [expr {$p_y - $p_body - 0.3}] \
            [expr {$right + 0.62}] [expr {$strip_low + 0.98}]
        set tie_x [expr {$right - 0.3}]
        ophlay::via_stack m1 m3 $tie_x [expr {$strip_low + 0.18}]
        ophlay::wire m3 $tie_x [expr {$strip_low + 0.18}] $tie_x [dict get $lines p $well]
        set top [expr {$strip_low + 0.98}]
    }

    return [dict create taps $taps lines $netlist \
        box [list [expr {$left - 0.62}] $y [expr {$right + 0.62}] $top]]
}

# Widens a line's span, {low high} in x, to hold a via at x.
proc ophlay::span_grow {name zone net x} {
    upvar $name spans
    if {[dict exists $spans $zone $net]} {
        lassign [dict get $spans $zone $net] low high
        dict set spans $zone $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $zone $net [list $x $x]
    }
}

proc ophlay::add_once {name args} {
    upvar $name list
    foreach item $args {
        if {$item ni $list} {
            lappend list $item
        }
    }
}
