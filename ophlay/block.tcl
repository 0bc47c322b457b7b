# ----------------------------------------------------------------------
# block.tcl   Cells placed and wired from other cells
# ----------------------------------------------------------------------

namespace eval ophlay {
    variable block {}

    # ---- metal stack ---------------------------------------------------
    # Each cut with the metals below and above it, the least square pad
    # that meets the kit's 0.144 um2 area on Metal2 to Metal4, and the
    # least width of each metal.
    variable stack {
        via1 {m1 m2}
        via2 {m2 m3}
        via3 {m3 m4}
        via4 {m4 m5}
    }
    variable pad 0.38
    variable widths {m1 0.16 m2 0.2 m3 0.2 m4 0.2 m5 0.2}
}

# ---- wires -------------------------------------------------------------

# A straight wire along x or y between two centre points, its ends grown
# by half its width so that wires meeting at a point overlap.
proc ophlay::wire {layer x0 y0 x1 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x0 != $x1 && $y0 != $y1} {
        error "ophlay: internal: wire from ($x0, $y0) to ($x1, $y1) is not straight"
    }
    ophlay::rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Cuts from one metal to another at a point, with a pad on every metal
# between them.
proc ophlay::via_stack {from to x y} {
    variable stack
    variable pad
    set metals {m1 m2 m3 m4 m5}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high < 0 || $low == $high} {
        error "ophlay: internal: no via stack from $from to $to"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    set half [expr {$pad / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        ophlay::rect [lindex $metals $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    dict for {cut metals_of_cut} $stack {
        set index [lsearch $metals [lindex $metals_of_cut 0]]
        if {$index >= $low && $index < $high} {
            ophlay::via $cut $x $y
        }
    }
}

# From Metal3 up to TopMetal1 at a point: the TopVia1 box of 0.62 um
# holds one 0.42 um cut, and the TopMetal1 pad meets its 1.64 um width.
proc ophlay::top_via {x y} {
    ophlay::via_stack m3 m5 $x $y
    ophlay::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    ophlay::rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# ---- blocks ------------------------------------------------------------

proc ophlay::block_begin {cell} {
    variable block
    ophlay::fresh_cell $cell
    set block [dict create cell $cell children {} devices {} units {} ties {}]
}

# Places a cell that ophlay built, unturned, and returns its pins moved
# to where they now lie, as a dict of name to {layer x y}.
proc ophlay::block_place {sub instance x y} {
    variable block
    if {![file exists [ophlay::path manifest $sub]]} {
        error "ophlay: internal: $sub was not built by ophlay"
    }
    if {![ophlay::loaded $sub]} {
        load [ophlay::path mag $sub] -silent
        load [dict get $block cell] -silent
    }
    set manifest [string trim [ophlay::read_manifest $sub]]
    ophlay::place $sub $instance $x $y
    select cell $instance
    set bbox [box values]
    select clear

    dict lappend block children [json::write object \
        cell     [json::write string $sub] \
        instance [json::write string $instance] \
        offset   [ophlay::json_box [list $x $y]] \
        bbox     [ophlay::json_box $bbox] \
        manifest $manifest]

    set pins {}
    foreach pin [dict get [json::json2dict $manifest] pins] {
        dict set pins [dict get $pin name] [list [dict get $pin layer] \
            [expr {[dict get $pin x] + $x}] [expr {[dict get $pin y] + $y}]]
    }
    return $pins
}

# A unit device from the kit's generator, placed by hand in the block.
proc ophlay::block_unit {dev w l instance x y {orient 0}} {
    variable block
    set unit [ophlay::unit_device $dev $w $l]
    ophlay::place $unit $instance $x $y $orient
    dict lappend block units $unit
    return $unit
}

# The block's netlist is written from these lines, in the block's own
# net names, as the script states the circuit it draws.
proc ophlay::block_device {line} {
    variable block
    dict lappend block devices $line
}

# A tap that ties a well or the substrate inside the block, recorded so
# that a ring of the other type may be drawn around it.
proc ophlay::block_tie {type net x0 y0 x1 y1} {
    variable block
    ophlay::tap_strip $type $x0 $y0 $x1 $y1
    dict lappend block ties [json::write object \
        type [json::write string $type] net [json::write string $net] \
        box [ophlay::json_box [list $x0 $y0 $x1 $y1]]]
}

# Labels the ports and writes the block's files.
# Every pin gets a small square of its metal in the block itself, so that
# its label lies on paint of this cell.
proc ophlay::block_end {ports pins text} {
    variable block
    set cell [dict get $block cell]
    foreach pin $pins {
        lassign $pin name layer x y
        ophlay::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    ophlay::pins $pins
    set netlist [ophlay::netlist $cell $ports [dict get $block devices]]

    set subcells [dict get $block units]
    set children [dict get $block children]
    set manifest [ophlay::manifest $cell [list \
        cell      [json::write string $cell] \
        primitive [json::write string block] \
        call      [json::write string $text] \
        ports     [ophlay::json_list $ports] \
        pins      [ophlay::json_pins $pins] \
        gds       [json::write string [ophlay::path gds $cell]] \
        rings     [json::write array] \
        ties      [json::write array {*}[dict get $block ties]] \
        children  [json::write array {*}$children] \
        devices   [ophlay::json_devices [llength $subcells] 0]]]

    ophlay::save_cell $cell $subcells
    ophlay::write_text [ophlay::path spice $cell] $netlist
    ophlay::write_text [ophlay::path manifest $cell] $manifest
    set block {}
    return $cell
}

# Each net gets one vertical Metal4 bus at its x in buses, fed by a Metal3
# line from every tap, a point on Metal3 given as {x y}. Extra points
# stretch a bus without a tap. Returns each bus's span as {low high}.
proc ophlay::bus_route {taps buses {extra {}}} {
    set spans {}
    dict for {net points} $taps {
        set x [dict get $buses $net]
        set ys {}
        foreach point $points {
            lassign $point tap_x tap_y
            ophlay::wire m3 $tap_x $tap_y $x $tap_y
            ophlay::via_stack m3 m4 $x $tap_y
            lappend ys $tap_y
        }
        if {[dict exists $extra $net]} {
            lappend ys {*}[dict get $extra $net]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        ophlay::wire m4 $x $low $x $high
        dict set spans $net [list $low $high]
    }
    return $spans
}

# Bounding box of a built cell, as {x0 y0 x1 y1}.
proc ophlay::cell_box {cell} {
    set here [cellname list self]
    load [expr {[ophlay::loaded $cell] ? $cell : [ophlay::path mag $cell]}] -silent
    select top cell
    set box [box values]
    select clear
    load $here -silent
    return $box
}
