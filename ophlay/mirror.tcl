# ----------------------------------------------------------------------
# mirror.tcl   Ratioed current mirror with dummies and ring
# ----------------------------------------------------------------------

namespace eval ophlay {}

# ---- unit order --------------------------------------------------------

# Spread the units of each branch evenly over a run of slots, largest
# shortfall first, lower branch first on a tie.
proc ophlay::spread {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set placed [lrepeat [llength $counts] 0]
    set order {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best -1
        set most -1e9
        foreach count $counts branch [lsearch -all $counts *] {
            if {[lindex $placed $branch] >= $count} {
                continue
            }
            set due [expr {double($count) * $slot / $total - [lindex $placed $branch]}]
            if {$due > $most + 1e-9} {
                set most $due
                set best $branch
            }
        }
        lappend order $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $order
}

# One row works when at most one branch has an odd count, since that
# branch takes the centre. Otherwise every count is doubled and a second
# row holds the first turned by 180 degrees.
proc ophlay::centroid_rows {counts} {
    set odd {}
    foreach count $counts branch [lsearch -all $counts *] {
        if {$count % 2} {
            lappend odd $branch
        }
    }
    if {[llength $odd] <= 1} {
        set half {}
        foreach count $counts {
            lappend half [expr {$count / 2}]
        }
        set left [ophlay::spread $half]
        set row $left
        if {[llength $odd] == 1} {
            lappend row [lindex $odd 0]
        }
        lappend row {*}[lreverse $left]
        return [list $row]
    }
    set row [ophlay::spread $counts]
    return [list $row [lreverse $row]]
}

# ---- call --------------------------------------------------------------

proc ophlay::mirror {args} {
    set call mirror
    set opts [ophlay::options $call $args {
        -dev      {}
        -w        {}
        -l        {}
        -ratio    1:1
        -dummies  0
        -ring     none
        -diode    1
        -name     {}
    }]
    ophlay::required $call $opts {-dev -w -l}

    set dev [dict get $opts -dev]
    set info [ophlay::device $call -dev $dev]
    set kind [dict get $info kind]
    set w [ophlay::size $call -w [dict get $opts -w] \
        [dict get $info wmin] [dict get $info wmax]]
    set l [ophlay::size $call -l [dict get $opts -l] \
        [dict get $info lmin] [dict get $info lmax]]

    set ratio [dict get $opts -ratio]
    if {![regexp {^[1-9][0-9]?(:[1-9][0-9]?)+$} $ratio]} {
        error "ophlay: $call: -ratio $ratio is not of the form A:B\[:C...\]\
            with whole unit counts from 1 to 99"
    }
    set counts [split $ratio :]
    if {[llength $counts] > 8} {
        error "ophlay: $call: -ratio $ratio has more than 8 branches"
    }
    if {[tcl::mathop::+ {*}$counts] > 64} {
        error "ophlay: $call: -ratio $ratio asks for more than 64 units"
    }

    set dummies [ophlay::integer $call -dummies [dict get $opts -dummies] 0 4]
    set ring [ophlay::ring_option $call [dict get $opts -ring] $kind array]
    set diode [ophlay::choice $call -diode [dict get $opts -diode] {0 1}]

    # names
    set name [dict get $opts -name]
    if {$name ne ""} {
        ophlay::cellname_ok $call -name $name
        set base $name
    } else {
        set base [format mirror_%s_w%s_l%s_r%s_d%d $kind \
            [ophlay::tag $w] [ophlay::tag $l] [string map {: _} $ratio] $dummies]
        if {!$diode} {
            append base _nodiode
        }
        if {$ring ne "none"} {
            append base _$ring
        }
    }
    set core $base
    if {$ring ne "none"} {
        set core ${base}_core
    }

    # draw and write
    set text "ophlay::mirror $args"
    set layout [ophlay::mirror_draw $core $dev $kind $w $l $counts $dummies $diode]
    ophlay::mirror_write $core $dev $w $l $counts $dummies $diode $layout $text \
        [dict merge $opts [dict create -w $w -l $l]]
    if {$ring eq "none"} {
        return $core
    }
    return [ophlay::ring_draw $base $ring $core $text]
}

# ---- layout ------------------------------------------------------------

proc ophlay::mirror_draw {cell dev kind w l counts dummies diode} {
    set rows [ophlay::centroid_rows $counts]
    set branches [llength $counts]

    set unit [ophlay::unit_device $dev $w $l]
    ophlay::fresh_cell $cell

    # unit geometry, from the generator's drawing rules
    set geometry [ophlay::unit_geometry $w $l]
    dict with geometry {}

    # rows and tracks
    # Each row has its own set of tracks, S nearest the devices, so that
    # straps of the two rows never share a column span. The sets are
    # tied at the right end.
    set columns [expr {[llength [lindex $rows 0]] + 2 * $dummies}]
    set track_sets {}
    set first [expr {-$body - 0.5 - 0.15}]
    set set_one {}
    for {set track 0} {$track <= $branches} {incr track} {
        lappend set_one [expr {$first - 0.6 * $track}]
    }
    lappend track_sets $set_one
    set row_y [list 0.0]
    set row_flip [list 1]
    if {[llength $rows] == 2} {
        set last [expr {[lindex $set_one end] - 0.9}]
        set set_two {}
        for {set track 0} {$track <= $branches} {incr track} {
            lappend set_two [expr {$last - 0.6 * ($branches - $track)}]
        }
        lappend track_sets $set_two
        lappend row_y [expr {[lindex $set_two 0] - 0.15 - 0.5 - $body}]
        lappend row_flip -1
    }
    set spine [expr {-$stub_out - 0.35}]
    set array_right [expr {($columns - 1) * $pitch + $stub_out}]
    set ties {}
    for {set track 0} {$track <= $branches} {incr track} {
        lappend ties [expr {$array_right + 0.45 + 0.5 * $track}]
    }
    set right [expr {[llength $rows] == 2 ? [lindex $ties end] + 0.45 : $array_right + 0.4}]

    # devices, straps and gates
    set instance 0
    set dummy_gates {}
    foreach row $rows y $row_y flip $row_flip tracks $track_sets {
        set slots [concat [lrepeat $dummies D] $row [lrepeat $dummies D]]
        set row_dummies {}
        set column 0
        foreach slot $slots {
            set x [expr {$column * $pitch}]
            incr column
            incr instance
            ophlay::place $unit unit$instance $x $y [expr {$flip > 0 ? 0 : "v"}]

            if {$slot eq "D"} {
                set targets [list [lindex $tracks 0] [lindex $tracks 0]]
            } else {
                set targets [list [lindex $tracks 0] [lindex $tracks [expr {$slot + 1}]]]
            }
            foreach side {-1 1} target $targets {
                ophlay::unit_stub $geometry $x $y $flip $side $target
            }

            set gate_y [expr {$y + $flip * $pad_mid}]
            if {$slot eq "D"} {
                lappend row_dummies [ophlay::dummy_tie $geometry $x $y $flip]
            } else {
                ophlay::gate_pad $geometry $x $y $flip
                ophlay::via via2 $x $gate_y
            }
        }

        # gate strip on Metal3
        ophlay::rect m3 [expr {$spine - 0.15}] [expr {$y + $flip * $pad_low}] \
            [expr {($columns - 1) * $pitch + max($pad_half, 0.1)}] [expr {$y + $flip * $pad_high}]
        lappend dummy_gates [list [lrange $row_dummies 0 [expr {$dummies - 1}]] \
            [lrange $row_dummies $dummies end]]

        # tracks on Metal3
        foreach track_y $tracks {
            ophlay::track $track_y [expr {$spine - 0.15}] $right
        }
    }

    # ties between the two track sets
    if {[llength $rows] == 2} {
        foreach x $ties upper [lindex $track_sets 0] lower [lindex $track_sets 1] {
            ophlay::rect m2 [expr {$x - 0.1}] [expr {$lower - 0.15}] \
                [expr {$x + 0.1}] [expr {$upper + 0.15}]
            ophlay::via via2 $x $upper
            ophlay::via via2 $x $lower
        }
    }

    # spine joins the gate strips, and the reference drain with -diode 1
    set tracks [lindex $track_sets 0]
    set gate_top [expr {[lindex $row_y 0] + $pad_mid}]
    if {[llength $rows] == 2} {
        set gate_low [expr {[lindex $row_y 1] - $pad_mid}]
    } elseif {$diode} {
        set gate_low [lindex $tracks 1]
    } else {
        set gate_low $gate_top
    }
    if {$gate_low < $gate_top} {
        ophlay::rect m2 [expr {$spine - 0.1}] [expr {$gate_low - 0.15}] \
            [expr {$spine + 0.1}] [expr {$gate_top + 0.15}]
        ophlay::via via2 $spine $gate_top
        ophlay::via via2 $spine $gate_low
        if {$diode && [llength $rows] == 2} {
            ophlay::via via2 $spine [lindex $tracks 1]
        }
    }

    # ports, labelled at the right end of their tracks
    set ports {}
    for {set branch 1} {$branch <= $branches} {incr branch} {
        lappend ports D$branch
    }
    if {!$diode} {
        lappend ports G
    }
    lappend ports S
    set pins {}
    foreach port $ports {
        if {$port eq "G"} {
            lappend pins [list G m3 [expr {$spine - 0.05}] $gate_top]
        } elseif {$port eq "S"} {
            lappend pins [list S m3 [expr {$right - 0.1}] [lindex $tracks 0]]
        } else {
            set branch [string range $port 1 end]
            lappend pins [list $port m3 [expr {$right - 0.1}] [lindex $tracks $branch]]
        }
    }
    ophlay::pins $pins

    return [dict create unit $unit rows $rows ports $ports pins $pins dummy_gates $dummy_gates \
        units_per_branch [ophlay::branch_units $rows $branches]]
}

proc ophlay::branch_units {rows branches} {
    set units [lrepeat $branches 0]
    foreach row $rows {
        foreach slot $row {
            lset units $slot [expr {[lindex $units $slot] + 1}]
        }
    }
    return $units
}

# ---- files -------------------------------------------------------------

proc ophlay::mirror_write {cell dev w l counts dummies diode layout text opts} {
    set ports [dict get $layout ports]
    set rows [dict get $layout rows]
    set units [dict get $layout units_per_branch]
    set gate [expr {$diode ? "D1" : "G"}]
    set bulk [ophlay::bulk_net $dev]

    # netlist
    set lines {}
    set index 0
    foreach count $units {
        incr index
        lappend lines [format "XM%d D%d %s S %s %s w=%su l=%su ng=1 m=%d" \
            $index $index $gate $bulk $dev [ophlay::snap $w] [ophlay::snap $l] $count]
    }
    set total_dummies [expr {2 * $dummies * [llength $rows]}]
    if {$total_dummies > 0} {
        lappend lines [ophlay::dummy_line $dev $w $l $bulk $total_dummies]
    }
    set netlist [ophlay::netlist $cell $ports $lines]

    # manifest
    set letters {A B C D E F G H}
    set branch_list {}
    set index 0
    foreach count $counts placed $units {
        incr index
        lappend branch_list [json::write object \
            name [json::write string [lindex $letters [expr {$index - 1}]]] \
            net [json::write string D$index] ratio $count units $placed]
    }
    set manifest [ophlay::manifest $cell [concat \
        [ophlay::manifest_head $cell mirror $text $opts $dev $ports [dict get $layout pins]] \
        [list \
            dummies   [ophlay::json_dummies S $dummies [dict get $layout dummy_gates]] \
            rows      [ophlay::json_rows $rows] \
            branches  [json::write array {*}$branch_list] \
            devices   [ophlay::json_devices \
                           [expr {[tcl::mathop::+ {*}$units] + $total_dummies}] 0]]]]

    ophlay::save_cell $cell [list [dict get $layout unit]]
    ophlay::write_text [ophlay::path spice $cell] $netlist
    ophlay::write_text [ophlay::path manifest $cell] $manifest
}

# The bulk of an NMOS array is the substrate and that of a PMOS array
# its n-well, neither of which has metal until a ring is drawn.
proc ophlay::bulk_net {dev} {
    return B
}
