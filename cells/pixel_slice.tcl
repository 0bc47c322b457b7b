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

# integration node
lassign [at $pixel VINT] x0 y0
lassign [at $fol VINP] x1 y1
ophlay::wire m3 $x0 $y0 $vint_x $y0
ophlay::via_stack m3 m4 $vint_x $y0
ophlay::wire m4 $vint_x $y0 $vint_x $y1
ophlay::via_stack m3 m4 $vint_x $y1
ophlay::wire m3 $x1 $y1 $vint_x $y1

# unity-gain wire
lassign [at $fol VINN] x0 y0
lassign [at $fol VOUT] x1 y1
ophlay::wire m3 $x0 $y0 $loop_x $y0
ophlay::via_stack m3 m4 $loop_x $y0
ophlay::wire m4 $loop_x $y0 $loop_x $y1
ophlay::via_stack m3 m4 $loop_x $y1
ophlay::wire m3 $x1 $y1 $loop_x $y1

# The follower's ground, VSS_FOL on Metal1 at the bottom of its ring, is
# the pixel's VSS: the two share the substrate.
lassign [at $fol VSS_FOL] x0 y0
lassign [at $pixel VSS] x1 y1
ophlay::wire m1 $x0 $y0 $vss_x $y0
ophlay::via_stack m1 m4 $vss_x $y0
ophlay::wire m4 $vss_x $y0 $vss_x $y1
ophlay::via_stack m3 m4 $vss_x $y1
ophlay::wire m3 $x1 $y1 $vss_x $y1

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
