# ----------------------------------------------------------------------
# capbank.tcl   MIM capacitor array with groups and edge dummies
# ----------------------------------------------------------------------

namespace eval ophlay {

    # ---- MIM and top metal rules, um -----------------------------------
    # The contact inset is the one the kit's cap_cmim generator uses. The
    # spacing from a TopVia1 to a MIM contact is Magic's own rule.
    variable mim_rules {
        mim_space      0.6
        m5_enclosure   0.6
        contact_inset  0.2
        contact_min    1.14
        tm1_width      1.64
        tm1_space      1.64
        tv1_box        0.62
        tv1_contact    1.12
        tv1_enclosure  0.42
        tv2_box        1.9
        tm2_width      2.0
        tm2_space      2.0
    }
}

# ---- call --------------------------------------------------------------

proc ophlay::capbank {args} {
    set call capbank
    set opts [ophlay::options $call $args {
        -dev      {}
        -w        5
        -l        5
        -units    {}
        -ratio    {}
        -dummies  none
        -name     {}
    } {-centroid}]
    ophlay::required $call $opts {-dev -units}

    set dev [dict get $opts -dev]
    set info [ophlay::device $call -dev $dev c]
    set w [ophlay::size $call -w [dict get $opts -w] \
        [dict get $info wmin] [dict get $info wmax]]
    set l [ophlay::size $call -l [dict get $opts -l] \
        [dict get $info lmin] [dict get $info lmax]]
    set area [expr {$w * $l}]
    if {$area < [dict get $info amin] - 1e-9} {
        error "ophlay: $call: -w $w by -l $l is [format %.4g $area] um2, below the\
            kit's least MIM area of [dict get $info amin] um2"
    }
    if {$area > [dict get $info amax] + 1e-9} {
        error "ophlay: $call: -w $w by -l $l is [format %.6g $area] um2, above the\
            kit's greatest MIM area of [dict get $info amax] um2"
    }

    set units [ophlay::integer $call -units [dict get $opts -units] 1 64]
    set ratio [dict get $opts -ratio]
    if {$ratio eq ""} {
        set ratio $units
    }
    if {![regexp {^[1-9][0-9]?(:[1-9][0-9]?)*$} $ratio]} {
        error "ophlay: $call: -ratio $ratio is not of the form a\[:b...\]\
            with whole unit counts from 1 to 99"
    }
    set counts [split $ratio :]
    if {[llength $counts] > 6} {
        error "ophlay: $call: -ratio $ratio has more than 6 groups"
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total != $units} {
        error "ophlay: $call: -ratio $ratio sums to $total units, not the $units of -units"
    }

    set centroid [dict get $opts -centroid]
    if {$centroid} {
        set odd {}
        foreach count $counts {
            if {$count % 2} {
                lappend odd $count
            }
        }
        if {[llength $odd] > 1} {
            error "ophlay: $call: -centroid cannot be met for -ratio $ratio,\
                because [llength $odd] groups have an odd unit count and only\
                one group can take the centre unit"
        }
    }
    set dummies [ophlay::choice $call -dummies [dict get $opts -dummies] {edge none}]

    # names
    set name [dict get $opts -name]
    if {$name ne ""} {
        ophlay::cellname_ok $call -name $name
    } else {
        set name [format capbank_w%s_l%s_n%d [ophlay::tag $w] [ophlay::tag $l] $units]
        if {[llength $counts] > 1} {
            append name _r[string map {: _} $ratio]
        }
        if {$centroid} {
            append name _centroid
        }
        if {$dummies eq "edge"} {
            append name _edge
        }
    }

    # draw and write
    set grid [ophlay::cap_placement $counts $centroid]
    set layout [ophlay::capbank_draw $name $w $l $grid [llength $counts] \
        [expr {$dummies eq "edge"}]]
    ophlay::capbank_write $name $dev $w $l $counts $grid $layout "ophlay::capbank $args" \
        [dict merge $opts [dict create -w $w -l $l -ratio $ratio]]
    return $name
}

# ---- placement ---------------------------------------------------------

# The most nearly square array of exactly N units, never taller than wide.
proc ophlay::cap_shape {units} {
    set rows 1
    for {set divisor 1} {$divisor * $divisor <= $units} {incr divisor} {
        if {$units % $divisor == 0} {
            set rows $divisor
        }
    }
    return [list [expr {$units / $rows}] $rows]
}

# Without -centroid the groups fill the array in order, row by row from
# the bottom. With it, unit p and unit N-1-p (its image turned by 180
# degrees) always belong to one group, and an odd group takes the centre.
proc ophlay::cap_placement {counts centroid} {
    set units [tcl::mathop::+ {*}$counts]
    lassign [ophlay::cap_shape $units] columns rows

    set order {}
    if {!$centroid} {
        foreach count $counts group [lsearch -all $counts *] {
            lappend order {*}[lrepeat $count $group]
        }
    } else {
        set half {}
        set odd {}
        foreach count $counts group [lsearch -all $counts *] {
            lappend half [expr {$count / 2}]
            if {$count % 2} {
                lappend odd $group
            }
        }
        set first [ophlay::spread $half]
        set order $first
        lappend order {*}$odd
        lappend order {*}[lreverse $first]
    }

    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $order [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# ---- unit --------------------------------------------------------------

# One MIM with its contact and a TopMetal1 pad over it, on a Metal5 plate
# of its own, origin at the MIM's lower left corner.
proc ophlay::cap_unit {w l} {
    variable mim_rules
    set cell capbank_unit_w[ophlay::tag $w]_l[ophlay::tag $l]
    set geometry [ophlay::cap_unit_geometry $w $l]
    if {[ophlay::loaded $cell]} {
        return [list $cell $geometry]
    }
    ophlay::fresh_cell $cell
    set enclosure [dict get $mim_rules m5_enclosure]
    dict with geometry {
        ophlay::rect m5 -$enclosure -$enclosure [expr {$w + $enclosure}] [expr {$l + $enclosure}]
        ophlay::rect m6 {*}$pad
        ophlay::rect mimcap 0 0 $w $l
        ophlay::rect mimcc {*}$contact
    }
    return [list $cell $geometry]
}

# The contact keeps the generator's 0.2 um inset where the unit allows
# it. The pad grows to the TopMetal1 width, past the MIM on small units.
proc ophlay::cap_unit_geometry {w l} {
    variable mim_rules
    variable grid
    dict with mim_rules {}
    set steps_x [expr {int(floor(($w - $contact_min) / 2 / $grid + 1e-6))}]
    set steps_y [expr {int(floor(($l - $contact_min) / 2 / $grid + 1e-6))}]
    set inset_x [expr {min($contact_inset, $steps_x * $grid)}]
    set inset_y [expr {min($contact_inset, $steps_y * $grid)}]
    set contact [list $inset_x $inset_y [expr {$w - $inset_x}] [expr {$l - $inset_y}]]

    set centre_x [ophlay::snap_down [expr {$w / 2.0}]]
    set centre_y [ophlay::snap_down [expr {$l / 2.0}]]
    set pad $contact
    if {$w - 2 * $inset_x < $tm1_width} {
        lset pad 0 [expr {$centre_x - $tm1_width / 2}]
        lset pad 2 [expr {$centre_x + $tm1_width / 2}]
    }
    if {$l - 2 * $inset_y < $tm1_width} {
        lset pad 1 [expr {$centre_y - $tm1_width / 2}]
        lset pad 3 [expr {$centre_y + $tm1_width / 2}]
    }
    return [dict create contact $contact pad $pad centre_x $centre_x centre_y $centre_y \
        pad_w [expr {[lindex $pad 2] - [lindex $pad 0]}] \
        pad_l [expr {[lindex $pad 3] - [lindex $pad 1]}] \
        pad_low [lindex $pad 1] pad_high [expr {$l - [lindex $pad 3]}]]
}

proc ophlay::snap_down {value} {
    variable grid
    return [format %.3f [expr {floor($value / $grid + 1e-6) * $grid}]]
}

# ---- layout ------------------------------------------------------------

proc ophlay::capbank_draw {cell w l grid groups edge} {
    variable mim_rules
    dict with mim_rules {}
    lassign [ophlay::cap_unit $w $l] unit geometry
    dict with geometry {}
    ophlay::fresh_cell $cell

    set columns [llength [lindex $grid 0]]
    set rows [llength $grid]
    set ring [expr {$edge ? 1 : 0}]
    set all_columns [expr {$columns + 2 * $ring}]
    set all_rows [expr {$rows + 2 * $ring}]
    set channels [expr {$groups > 1}]
    set stub 1.9
    set track_pitch [expr {$tm2_width + $tm2_space}]

    # spacing
    # Units sit at the MIM spacing at least, and far enough apart that
    # unrelated pads, ears and channel stubs keep the TopMetal1 spacing.
    set widest_x [expr {max($pad_w, $tm1_width, $channels ? $stub : 0)}]
    set space_x [expr {max($mim_space, $widest_x + $tm1_space - $w)}]
    set space_y [expr {max($mim_space, max($pad_l, $tm1_width) + $tm1_space - $l)}]
    set pitch_x [ophlay::snap [expr {$w + $space_x}]]

    # A channel above each active row holds one TopMetal2 track a group.
    # Stubs reach the tracks on TopMetal1 and stop short of the next row.
    set first_track [expr {$tm2_width / 2}]
    set stub_reach [expr {$first_track + ($groups - 1) * $track_pitch + $stub / 2}]
    set channel [expr {max($stub_reach + max($tm1_space - $pad_low, $mim_space), $space_y)}]

    # rows and columns
    set xs {}
    for {set column 0} {$column < $all_columns} {incr column} {
        lappend xs [ophlay::snap [expr {$column * $pitch_x}]]
    }
    set ys {}
    set y 0.0
    for {set row 0} {$row < $all_rows} {incr row} {
        lappend ys [ophlay::snap $y]
        set active [expr {$row >= $ring && $row < $rows + $ring}]
        set y [expr {$y + $l + ($active && $channels ? $channel : $space_y)}]
    }

    # units
    set instance 0
    set dummy_boxes {}
    set ears {}
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x [lindex $xs $column]
            set y [lindex $ys $row]
            ophlay::place $unit unit[incr instance] $x $y
            set inner_row [expr {$row - $ring}]
            set inner_column [expr {$column - $ring}]
            if {$inner_row >= 0 && $inner_row < $rows && $inner_column >= 0 && $inner_column < $columns} {
                continue
            }
            lappend dummy_boxes [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
            if {$row == 0} {
                lappend ears [list $x $y down]
            } elseif {$row == $all_rows - 1} {
                lappend ears [list $x $y up]
            } elseif {$column == 0} {
                lappend ears [list $x $y left]
            } else {
                lappend ears [list $x $y right]
            }
        }
    }

    # dummy ears
    # Each dummy's top plate is tied to the common plate through a
    # TopVia1 just outside its MIM, on the outer side of the array.
    set via_near $tv1_contact
    set via_far [expr {$via_near + $tv1_box}]
    set ear_end [expr {$via_far - ($tv1_box - 0.42) / 2 + $tv1_enclosure}]
    set half_ear [expr {$tm1_width / 2}]
    set half_via [expr {$tv1_box / 2}]
    foreach ear $ears {
        lassign $ear x y side
        set cx [expr {$x + $centre_x}]
        set cy [expr {$y + $centre_y}]
        switch -- $side {
            down {
                ophlay::rect m6 [expr {$cx - $half_ear}] [expr {$y - $ear_end}] [expr {$cx + $half_ear}] $cy
                ophlay::rect via5 [expr {$cx - $half_via}] [expr {$y - $via_far}] \
                    [expr {$cx + $half_via}] [expr {$y - $via_near}]
            }
            up {
                ophlay::rect m6 [expr {$cx - $half_ear}] $cy [expr {$cx + $half_ear}] [expr {$y + $l + $ear_end}]
                ophlay::rect via5 [expr {$cx - $half_via}] [expr {$y + $l + $via_near}] \
                    [expr {$cx + $half_via}] [expr {$y + $l + $via_far}]
            }
            left {
                ophlay::rect m6 [expr {$x - $ear_end}] [expr {$cy - $half_ear}] $cx [expr {$cy + $half_ear}]
                ophlay::rect via5 [expr {$x - $via_far}] [expr {$cy - $half_via}] \
                    [expr {$x - $via_near}] [expr {$cy + $half_via}]
            }
            right {
                ophlay::rect m6 $cx [expr {$cy - $half_ear}] [expr {$x + $w + $ear_end}] [expr {$cy + $half_ear}]
                ophlay::rect via5 [expr {$x + $w + $via_near}] [expr {$cy - $half_via}] \
                    [expr {$x + $w + $via_far}] [expr {$cy + $half_via}]
            }
        }
    }

    # common plate
    set margin [expr {$edge ? $via_far + 0.1 : $m5_enclosure}]
    set plate_x0 [expr {-$margin}]
    set plate_y0 [expr {-$margin}]
    set plate_x1 [expr {[lindex $xs end] + $w + $margin}]
    set plate_y1 [expr {[lindex $ys end] + $l + $margin}]
    ophlay::rect m5 $plate_x0 $plate_y0 $plate_x1 $plate_y1

    # top plates
    set pins {}
    if {$channels} {
        set pins [ophlay::capbank_channels $grid $groups $xs $ys $ring $l $geometry \
            $first_track $track_pitch $stub [expr {[lindex $xs end] + $w + ($edge ? $ear_end : 0)}]]
    } else {
        ophlay::capbank_mesh $grid $xs $ys $ring $geometry
        set first [lsearch -exact [lindex $grid 0] 0]
        lappend pins [list T1 m6 [expr {[lindex $xs [expr {$first + $ring}]] + $centre_x}] \
            [expr {[lindex $ys $ring] + $centre_y}]]
    }
    lappend pins [list C m5 [expr {$plate_x0 + 0.3}] [expr {$plate_y0 + 0.3}]]
    ophlay::pins $pins

    set ports {}
    foreach pin $pins {
        lappend ports [lindex $pin 0]
    }
    return [dict create unit $unit ports $ports pins $pins dummy_boxes $dummy_boxes \
        columns $columns rows $rows pitch_x $pitch_x]
}

# One group: neighbouring pads are joined on TopMetal1 across the gaps.
proc ophlay::capbank_mesh {grid xs ys ring geometry} {
    variable mim_rules
    set half [expr {[dict get $mim_rules tm1_width] / 2}]
    set centre_x [dict get $geometry centre_x]
    set centre_y [dict get $geometry centre_y]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {[lindex $xs [expr {$column + $ring}]] + $centre_x}]
            set y [expr {[lindex $ys [expr {$row + $ring}]] + $centre_y}]
            if {$column + 1 < $columns} {
                set next [expr {[lindex $xs [expr {$column + 1 + $ring}]] + $centre_x}]
                ophlay::rect m6 $x [expr {$y - $half}] $next [expr {$y + $half}]
            }
            if {$row + 1 < $rows} {
                set next [expr {[lindex $ys [expr {$row + 1 + $ring}]] + $centre_y}]
                ophlay::rect m6 [expr {$x - $half}] $y [expr {$x + $half}] $next
            }
        }
    }
}

# Several groups: a TopMetal1 stub from each pad rises into the channel
# above its row to the TopMetal2 track of its group. The tracks end on
# one TopMetal1 bus a group, right of the array, where the ports sit.
proc ophlay::capbank_channels {grid groups xs ys ring l geometry first_track track_pitch stub
        array_right} {
    variable mim_rules
    set tm1_space [dict get $mim_rules tm1_space]
    set centre_x [dict get $geometry centre_x]
    set centre_y [dict get $geometry centre_y]
    set half [expr {$stub / 2}]
    set columns [llength [lindex $grid 0]]

    set buses {}
    for {set group 0} {$group < $groups} {incr group} {
        lappend buses [expr {$array_right + $tm1_space + $half + $group * ($stub + $tm1_space)}]
    }
    set track_half [expr {[dict get $mim_rules tm2_width] / 2}]
    set track_ys [lrepeat $groups {}]

    # A track runs only in the rows that hold its group, from the group's
    # first unit there, to keep the coupling between groups low.
    foreach units $grid row [lsearch -all $grid *] {
        set y [lindex $ys [expr {$row + $ring}]]
        for {set group 0} {$group < $groups} {incr group} {
            set first [lsearch -exact $units $group]
            if {$first < 0} {
                continue
            }
            set left [expr {[lindex $xs [expr {$first + $ring}]] + $centre_x - $half}]
            set track_y [expr {$y + $l + $first_track + $group * $track_pitch}]
            lset track_ys $group [concat [lindex $track_ys $group] $track_y]
            ophlay::rect m7 $left [expr {$track_y - $track_half}] \
                [expr {[lindex $buses $group] + $half}] [expr {$track_y + $track_half}]
        }
        foreach group $units column [lsearch -all $units *] {
            set x [expr {[lindex $xs [expr {$column + $ring}]] + $centre_x}]
            set track_y [expr {$y + $l + $first_track + $group * $track_pitch}]
            ophlay::rect m6 [expr {$x - $half}] [expr {$y + $centre_y}] \
                [expr {$x + $half}] [expr {$track_y + $half}]
            ophlay::rect via6 [expr {$x - $half}] [expr {$track_y - $half}] \
                [expr {$x + $half}] [expr {$track_y + $half}]
        }
    }

    set pins {}
    foreach x $buses ys_group $track_ys group [lsearch -all $buses *] {
        set low [lindex $ys_group 0]
        set high [lindex $ys_group end]
        set foot [expr {$low - $half - $tm1_space}]
        ophlay::rect m6 [expr {$x - $half}] $foot [expr {$x + $half}] [expr {$high + $half}]
        foreach track_y $ys_group {
            ophlay::rect via6 [expr {$x - $half}] [expr {$track_y - $half}] \
                [expr {$x + $half}] [expr {$track_y + $half}]
        }
        lappend pins [list T[expr {$group + 1}] m6 $x [expr {$foot + $tm1_space / 2}]]
    }
    return $pins
}

# ---- files -------------------------------------------------------------

proc ophlay::capbank_write {cell dev w l counts grid layout text opts} {
    set ports [dict get $layout ports]

    # netlist
    set lines {}
    foreach count $counts group [lsearch -all $counts *] {
        lappend lines [format "XC%d T%d C %s w=%su l=%su m=%d" [expr {$group + 1}] \
            [expr {$group + 1}] $dev [ophlay::snap $w] [ophlay::snap $l] $count]
    }
    set boxes [dict get $layout dummy_boxes]
    if {[llength $boxes] > 0} {
        lappend lines [format "XCDUMMY C C %s w=%su l=%su m=%d" \
            $dev [ophlay::snap $w] [ophlay::snap $l] [llength $boxes]]
    }
    set netlist [ophlay::netlist $cell $ports $lines]

    # manifest
    set letters {A B C D E F}
    set group_list {}
    foreach count $counts group [lsearch -all $counts *] {
        lappend group_list [json::write object \
            name [json::write string [lindex $letters $group]] \
            net [json::write string T[expr {$group + 1}]] units $count]
    }
    set dummy_list {}
    foreach box $boxes {
        lappend dummy_list [ophlay::json_box $box]
    }
    set manifest [ophlay::manifest $cell [concat \
        [ophlay::manifest_head $cell capbank $text $opts $dev $ports [dict get $layout pins]] \
        [list \
            array     [json::write object columns [dict get $layout columns] \
                           rows [dict get $layout rows] \
                           pitch_x [dict get $layout pitch_x]] \
            groups    [json::write array {*}$group_list] \
            placement [ophlay::json_rows $grid] \
            dummies   [json::write object net [json::write string C] \
                           edge [expr {[llength $boxes] > 0 ? "true" : "false"}] \
                           units [json::write array {*}$dummy_list]] \
            devices   [ophlay::json_devices 0 \
                           [expr {[tcl::mathop::+ {*}$counts] + [llength $boxes]}]]]]]

    ophlay::save_cell $cell [list [dict get $layout unit]]
    ophlay::write_text [ophlay::path spice $cell] $netlist
    ophlay::write_text [ophlay::path manifest $cell] $manifest
}
