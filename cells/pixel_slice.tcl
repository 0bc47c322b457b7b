# ----------------------------------------------------------------------
# pixel_slice.tcl   The pixel with the follower beside it, loop closed
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

foreach sub {pixel follower} {
    if {![file exists [ophlay::path manifest $sub]]} {
        apply {{path} {source $path}} [file join $root cells $sub.tcl]
    }
}

proc at {pins name} {
    return [lrange [dict get $pins $name] 1 2]
}

# ---- placement ---------------------------------------------------------
# The follower stands above the pixel, outside the outline that an array
# repeats, its right edge on the pixel's, so that the pins of both face
# one channel on the right.

ophlay::block_begin pixel_slice
lassign [ophlay::cell_box pixel] p_x0 p_y0 p_x1 p_y1
lassign [ophlay::cell_box follower] f_x0 f_y0 f_x1 f_y1
set pixel [ophlay::block_place pixel pixel 0 0]
set fol_y [expr {$p_y1 + 3.0 - $f_y0}]
set fol [ophlay::block_place follower fol [expr {$p_x1 - $f_x1}] $fol_y]

# ---- channel -----------------------------------------------------------
# Three lines right of both cells: the integration node up to the
# follower's VINP, the unity-gain wire from VOUT to VINN, and VSS from
# the follower's ring down to the pixel's VSS.

set vint_x [expr {$p_x1 + 1.0}]
set loop_x [expr {$vint_x + 0.8}]
set vss_x  [expr {$loop_x + 0.8}]

# From a point on the metal first to a point on Metal3, through a Metal4
# line at x = column.
proc jog {first from column to} {
    lassign $from x0 y0
    lassign $to x1 y1
    ophlay::wire $first $x0 $y0 $column $y0
    ophlay::via_stack $first m4 $column $y0
    ophlay::wire m4 $column $y0 $column $y1
    ophlay::via_stack m3 m4 $column $y1
    ophlay::wire m3 $x1 $y1 $column $y1
}

# integration node, and the unity-gain wire
jog m3 [at $pixel VINT] $vint_x [at $fol VINP]
jog m3 [at $fol VINN] $loop_x [at $fol VOUT]

# The follower's ground, VSS_FOL on Metal1 at the bottom of its ring, is
# the pixel's VSS: the two share the substrate.
jog m1 [at $fol VSS_FOL] $vss_x [at $pixel VSS]

# ---- ports -------------------------------------------------------------
# The pixel's ports but VINT stay where the pixel has them, and the
# follower's supply, bias and output are the slice's own.

set ports {IIN VDET VLOW VMID VDUMP IB_BDI IB_CMP IB_DIS IB_FOL CLK_EXP BEGIN_EXP \
    BEGIN_MANT RESET INT DIS VMON VDD VSS VDD_FOL}
# slice port and the follower's pin it is
set follower_pins [dict create IB_FOL IB VMON VOUT VDD_FOL VDD_FOL]
set pins {}
foreach net $ports {
    if {[dict exists $follower_pins $net]} {
        lassign [dict get $fol [dict get $follower_pins $net]] layer x y
    } else {
        lassign [dict get $pixel $net] layer x y
    }
    lappend pins [list $net $layer $x $y]
}

# ---- netlist -----------------------------------------------------------

foreach line {
    "XPIX IIN VDET VLOW VMID VDUMP IB_BDI IB_CMP IB_DIS CLK_EXP BEGIN_EXP BEGIN_MANT RESET INT DIS VINT VDD VSS pixel"
    "XFOL VINT VMON VMON IB_FOL VDD_FOL VSS follower"
} {
    ophlay::block_device $line
}
ophlay::block_end $ports $pins "cells/pixel_slice.tcl"
