# ----------------------------------------------------------------------
# ring.tcl   Closed tap ring around a built cell
# ----------------------------------------------------------------------

namespace eval ophlay {
    # Magic places the ring's contacts on a grid of 0.16 um cuts at
    # 0.18 um spacing (the kit's Cnt.a and Cnt.b), recorded for the check.
    variable ring_contact_pitch 0.34
}

# ---- call --------------------------------------------------------------

proc ophlay::ring {args} {
    set call ring
    set opts [ophlay::options $call $args {
        -type    {}
        -around  {}
        -net     B
        -name    {}
    }]
    ophlay::required $call $opts {-type -around}
    set type [ophlay::choice $call -type [dict get $opts -type] {psub ntap}]
    set around [dict get $opts -around]
    set net [dict get $opts -net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,31}$} $net]} {
        error "ophlay: $call: -net $net is not a valid net name"
    }
    ophlay::ring_target $call $type $around $net

    set name [dict get $opts -name]
    if {$name eq ""} {
        set name ${around}_$type
    } else {
        ophlay::cellname_ok $call -name $name
    }
    if {$name eq $around} {
        error "ophlay: $call: -name $name is the cell inside the ring"
    }
    return [ophlay::ring_draw $name $type $around "ophlay::ring $args" $net]
}

# The wrapped cell must have been built by ophlay, with its three files,
# and its devices must suit the ring. A psub ring may surround PMOS
# devices only where the cell ties their well with its own ntap.
proc ophlay::ring_target {call type around {net B}} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $around]} {
        error "ophlay: $call: -around $around is not a cell built by ophlay"
    }
    foreach kind {mag spice manifest} {
        if {![file exists [ophlay::path $kind $around]]} {
            error "ophlay: $call: -around $around is not a cell built by ophlay\
                (no [ophlay::path $kind $around])"
        }
    }
    set devices [ophlay::netlist_devices [ophlay::path spice $around]]
    if {[dict get $devices ports] eq ""} {
        error "ophlay: $call: -around $around has no .subckt line"
    }
    if {$type eq "ntap" && [dict get $devices n] > 0} {
        error "ophlay: $call: -type ntap does not fit $around, which holds NMOS devices"
    }
    if {$type eq "psub" && [dict get $devices p] > 0 && ![ophlay::ties_well $around]} {
        error "ophlay: $call: -type psub leaves the n-well of $around untied, use ntap"
    }
    if {$net in [dict get $devices ports]} {
        set pin [ophlay::edge_pin $around $net]
        if {$pin eq ""} {
            error "ophlay: $call: -net $net is a port of $around that is not on\
                Metal1 within 1 um of its edge, so the ring cannot join it"
        }
    }
}

proc ophlay::ties_well {cell} {
    set manifest [json::json2dict [ophlay::read_manifest $cell]]
    if {![dict exists $manifest ties]} {
        return 0
    }
    foreach tie [dict get $manifest ties] {
        if {[dict get $tie type] eq "ntap"} {
            return 1
        }
    }
    return 0
}

# The pin of a net that lies on Metal1 within 1 um of the cell's edge,
# as {side x y}, or nothing.
proc ophlay::edge_pin {cell net} {
    lassign [ophlay::cell_box $cell] x0 y0 x1 y1
    set manifest [json::json2dict [ophlay::read_manifest $cell]]
    foreach pin [dict get $manifest pins] {
        if {[dict get $pin name] ne $net || [dict get $pin layer] ne "m1"} {
            continue
        }
        set x [dict get $pin x]
        set y [dict get $pin y]
        set distances [list left [expr {$x - $x0}] right [expr {$x1 - $x}] \
            bottom [expr {$y - $y0}] top [expr {$y1 - $y}]]
        set side [lindex [lsort -real -stride 2 -index 1 $distances] 0]
        if {[dict get $distances $side] <= 1.0} {
            return [list $side $x $y]
        }
    }
    return {}
}

proc ophlay::netlist_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create n 0 p 0 ports {} lines {}]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $line -> ports]} {
            dict set result ports [regexp -all -inline {\S+} $ports]
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || [string match {\**} $line] || [string trim $line] eq ""} {
            continue
        }
        dict lappend result lines $line
        if {[string match *sg13_hv_nmos* $line]} {
            dict incr result n
        }
        if {[string match *sg13_hv_pmos* $line]} {
            dict incr result p
        }
    }
    return $result
}

# ---- layout ------------------------------------------------------------

proc ophlay::ring_draw {cell type around text {net B}} {
    set devices [ophlay::netlist_devices [ophlay::path spice $around]]
    set join {}
    if {$net in [dict get $devices ports]} {
        set join [ophlay::edge_pin $around $net]
    }
    if {![ophlay::loaded $around]} {
        load [ophlay::path mag $around] -silent
    }
    ophlay::fresh_cell $cell
    ophlay::place $around inner 0 0
    select cell inner
    lassign [box values] x0 y0 x1 y1
    select clear

    # tap, contact and Metal1 strips of one loop
    # A psub ring keeps 1 um from a cell with PMOS devices, since their
    # n-well may reach the cell's edge and needs 0.62 um to the tap.
    set gap [expr {$type eq "psub" && [dict get $devices p] > 0 ? 1.0 : 0.6}]
    set width 0.36
    set inner_x0 [expr {$x0 - $gap - $width}]
    set inner_y0 [expr {$y0 - $gap - $width}]
    set inner_x1 [expr {$x1 + $gap + $width}]
    set inner_y1 [expr {$y1 + $gap + $width}]
    if {$type eq "psub"} {
        set diff hvpsd
        set contact hvpsc
    } else {
        set diff hvnsd
        set contact hvnsc
        ophlay::rect nwell [expr {$inner_x0 - 0.62}] [expr {$inner_y0 - 0.62}] \
            [expr {$inner_x1 + 0.62}] [expr {$inner_y1 + 0.62}]
    }
    set half [expr {$width / 2.0}]
    set sides [list \
        [list $inner_x0 $inner_y0 $inner_x1 [expr {$inner_y0 + $width}]] \
        [list $inner_x0 [expr {$inner_y1 - $width}] $inner_x1 $inner_y1] \
        [list $inner_x0 $inner_y0 [expr {$inner_x0 + $width}] $inner_y1] \
        [list [expr {$inner_x1 - $width}] $inner_y0 $inner_x1 $inner_y1]]
    foreach layer [list $diff m1 $contact] inset {0 0.05 0.1} {
        foreach side $sides {
            lassign $side a b c d
            ophlay::rect $layer [expr {$a + $inset}] [expr {$b + $inset}] \
                [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }

    # ports: the wrapped cell's, relabelled in this cell, then the ring net
    set inner [json::json2dict [ophlay::read_manifest $around]]
    set pins {}
    foreach pin [dict get $inner pins] {
        dict with pin {
            ophlay::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] \
                [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend pins [list $name $layer $x $y]
        }
    }
    # The ring joins a port of the same name on the cell's edge by a
    # straight Metal1 strap to its nearest side.
    if {$join ne ""} {
        lassign $join side x y
        set middle [expr {$gap + $half}]
        switch -- $side {
            left   { ophlay::wire m1 $x $y [expr {$x0 - $middle}] $y }
            right  { ophlay::wire m1 $x $y [expr {$x1 + $middle}] $y }
            bottom { ophlay::wire m1 $x $y $x [expr {$y0 - $middle}] }
            top    { ophlay::wire m1 $x $y $x [expr {$y1 + $middle}] }
        }
    } else {
        lappend pins [list $net m1 [expr {$inner_x0 + 0.075}] [expr {($y0 + $y1) / 2.0}]]
    }
    ophlay::pins $pins
    set ports {}
    foreach pin $pins {
        lappend ports [lindex $pin 0]
    }
    ophlay::ring_write $cell $type $around $ports $pins [dict get $devices lines] $text $net
    return $cell
}

# ---- files -------------------------------------------------------------

proc ophlay::ring_write {cell type around ports pins lines text {net B}} {
    variable ring_contact_pitch
    set netlist [ophlay::netlist $cell $ports $lines]

    set inner [string trim [ophlay::read_manifest $around]]
    set manifest [ophlay::manifest $cell [list \
        cell      [json::write string $cell] \
        primitive [json::write string ring] \
        call      [json::write string $text] \
        ports     [ophlay::json_list $ports] \
        pins      [ophlay::json_pins $pins] \
        gds       [json::write string [ophlay::path gds $cell]] \
        rings     [json::write array [json::write object \
                       type [json::write string $type] net [json::write string $net] \
                       contact_pitch $ring_contact_pitch]] \
        inner     $inner]]

    ophlay::save_cell $cell {}
    ophlay::write_text [ophlay::path spice $cell] $netlist
    ophlay::write_text [ophlay::path manifest $cell] $manifest
}
