# ----------------------------------------------------------------------
# rows.tcl   Single devices in two rows with net lines
# ----------------------------------------------------------------------

namespace eval ophlay {}

# ---- rows --------------------------------------------------------------

# Draws devices, each one unit of the kit's generator, into the open block:
# NMOS units in one row with their gates up, PMOS units above them turned
# over. A device is {name nmos|pmos w l drain gate source}. Each unit
# stands in a column of its own, so that no gate stub of one row meets one
# of the other. The source and drain nets of the NMOS units get Metal3
# lines below their row, those of the PMOS units lines above theirs, and
# the gate nets lines between the rows, each line running from left to
# right of the rows. A strip below the NMOS lines ties the substrate to
# VSS. The PMOS units share one n-well, tied by a strip above their lines
# to the net well. Returns a dict: taps (net to the right ends
# of its lines, on Metal3), box and lines (the block netlist's lines).
proc ophlay::unit_rows {devices x y well {instance_prefix unit}} {
    set nmos {}
    set pmos {}
    foreach device $devices {
        lassign $device name type w l drain gate source
        if {$type ni {nmos pmos}} {
            error "ophlay: internal: device $name is of type $type, not nmos or pmos"
        }
        lappend $type $device
    }

    # columns, NMOS and PMOS in turn
    set columns {}
    foreach n_device $nmos p_device $pmos {
        foreach device [list $n_device $p_device] {
            if {$device ne ""} {
                lappend columns $device
            }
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
    # The well's line comes last, next to the tie strip above it.
    if {[llength $pmos] > 0} {
        set p_nets [lsearch -all -inline -not -exact $p_nets $well]
        lappend p_nets $well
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
        ophlay::block_unit sg13_hv_$type $w $l ${instance_prefix}[incr index] $column_x $row_y \
            [expr {$flip > 0 ? 0 : "v"}]
        set reach [lindex [dict values [dict get $lines $zone]] end]
        ophlay::unit_stub $geometry $column_x $row_y $flip -1 [dict get $lines $zone $source] $reach
        ophlay::unit_stub $geometry $column_x $row_y $flip 1 [dict get $lines $zone $drain] $reach
        set pad_end [ophlay::gate_pad $geometry $column_x $row_y $flip]
        ophlay::wire m2 $column_x $pad_end $column_x $gate_end 0.2
        ophlay::via via2 $column_x [dict get $lines g $gate]
        lappend netlist [format "X%s %s %s %s %s sg13_hv_%s w=%su l=%su ng=1 m=1" \
            $name $drain $gate $source $bulk $type [ophlay::snap $w] [ophlay::snap $l]]
    }

    # lines
    set taps {}
    foreach zone {n g p} {
        if {![dict exists $lines $zone]} {
            continue
        }
        dict for {net line_y} [dict get $lines $zone] {
            ophlay::track $line_y $left $right
            dict lappend taps $net [list $right $line_y]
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

proc ophlay::add_once {name args} {
    upvar $name list
    foreach item $args {
        if {$item ni $list} {
            lappend list $item
        }
    }
}
