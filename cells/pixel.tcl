# ----------------------------------------------------------------------
# pixel.tcl   The pixel: the slice's sub-blocks but the follower, wired
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# ---- sub-blocks --------------------------------------------------------
# Each is built by its own script first, in a scope of its own, and is
# placed here as built, never redrawn.

foreach sub {bdi cint dis_source mant_comp exp_comp} {
    if {![file exists [ophlay::path manifest $sub]]} {
        apply {{path} {source $path}} [file join $root cells $sub.tcl]
    }
}

proc at {pins name} {
    return [lrange [dict get $pins $name] 1 2]
}

# ---- placement ---------------------------------------------------------
# One column, left edges aligned: bdi at the bottom, then mant_comp,
# exp_comp and dis_source, so that the integration node's pins (the top
# of bdi and mant_comp, the bottom of exp_comp and dis_source) lie close
# together. Every pin of a sub-block lies on its right edge, and the
# buses run in a channel to the right of the column.

ophlay::block_begin pixel
set gap 3.0
set y 0.0
set right 0.0
lassign [ophlay::cell_box cint] c_x0 c_y0 c_x1 c_y1
foreach {instance sub} {bdi bdi mant mant_comp exp exp_comp dis dis_source} {
    lassign [ophlay::cell_box $sub] x0 y0 x1 y1
    dict set pins $instance [ophlay::block_place $sub $instance [expr {-$x0}] [expr {$y - $y0}]]
    dict set boxes $instance [list 0.0 $y [expr {$x1 - $x0}] [expr {$y + $y1 - $y0}]]
    set right [expr {max($right, $x1 - $x0)}]
    set next [expr {$y + $y1 - $y0 + $gap}]

    # cint stands above mant_comp, and exp_comp, with its own MIM, must
    # not have a part of cint inside its ring's box.
    if {$instance eq "mant"} {
        set next [expr {max($next, $y + $c_y1 - $c_y0 + $gap)}]
    }
    set y $next
}

# ---- integration capacitor ---------------------------------------------
# The capacitor lies over mant_comp, whose wiring ends on Metal4, with
# its right edge 1 um short of the channel. Its bottom plate, one Metal5
# sheet, is VSS and shields the top plate from everything below it.
# bdi cannot lie under it: the compensation capacitor of bdi_amp uses
# the same Metal5, MIM and TopMetal1.

set channel [expr {$right + 1.5}]
lassign [dict get $boxes mant] m_x0 m_y0 m_x1 m_y1
set cint_x [expr {$channel - 1.0 - $c_x1}]
set cint_y [expr {$m_y0 - $c_y0}]
set cint [ophlay::block_place cint cint $cint_x $cint_y]

# ---- buses -------------------------------------------------------------
# The integration node's bus runs between VSS and VDD, so that every net
# that switches during a frame (INT, DIS, CLK_EXP, BEGIN_EXP, BEGIN_MANT,
# RESET) keeps at least two tracks from it. The op-amp output and the
# common-gate gate of bdi are joined on the bus CG.

set bus_x [expr {$channel + 0.6}]
foreach net {VSS VINT VDD VLOW VMID VDET VDUMP IIN IB_BDI IB_CMP IB_DIS CG \
        INT DIS CLK_EXP BEGIN_EXP BEGIN_MANT RESET} {
    dict set bus $net $bus_x
    set bus_x [expr {$bus_x + 0.8}]
}
set ports_x [expr {$bus_x + 0.6}]

# instance, its pin, and the pixel's net
set taps {}
foreach {instance pin net} {
    bdi  IIN     IIN
    bdi  VDET    VDET
    bdi  AMP_OUT CG
    bdi  CG_GATE CG
    bdi  VINT    VINT
    bdi  VDUMP   VDUMP
    bdi  INT     INT
    bdi  IB      IB_BDI
    bdi  VDD     VDD
    mant VINT    VINT
    mant VLOW    VLOW
    mant DIS     DIS
    mant BEGIN_MANT BEGIN_MANT
    mant RESET   RESET
    mant IB      IB_CMP
    mant VDD     VDD
    exp  VINT    VINT
    exp  VMID    VMID
    exp  INT     INT
    exp  CLK_EXP CLK_EXP
    exp  BEGIN_EXP BEGIN_EXP
    exp  RESET   RESET
    exp  VDD     VDD
    dis  OUT     VINT
    dis  DIS     DIS
    dis  VDD     VDD
} {
    dict lappend taps $net [at [dict get $pins $instance] $pin]
}

# The discharge source's bias pin is the top of its Metal4 line. That
# line goes on up past the ring and meets Metal3 above the cell.
lassign [at [dict get $pins dis] IB] ib_x ib_y
set ib_top [expr {[lindex [dict get $boxes dis] 3] + 1.5}]
ophlay::wire m4 $ib_x $ib_y $ib_x $ib_top
ophlay::via_stack m3 m4 $ib_x $ib_top
dict lappend taps IB_DIS [list $ib_x $ib_top]

# VSS: each sub-block's ring, on Metal1 at its bottom side, is carried
# right to the VSS bus.
set vss_x [dict get $bus VSS]
set vss_ys {}
foreach instance {bdi mant exp dis} {
    lassign [at [dict get $pins $instance] VSS] x y
    ophlay::wire m1 $x $y $vss_x $y
    ophlay::via_stack m1 m4 $vss_x $y
    lappend vss_ys $y
}

# The bottom plate reaches the VSS bus on Metal5 through two Via4 cuts.
set plate_right [expr {$cint_x + $c_x1}]
set band_low [expr {$m_y0 + 5.0}]
set band_high [expr {$m_y0 + 15.0}]
ophlay::rect m5 [expr {$plate_right - 1.0}] $band_low [expr {$vss_x + 0.19}] $band_high
foreach y [list [expr {$band_low + 2.0}] [expr {$band_high - 2.0}]] {
    ophlay::via_stack m4 m5 $vss_x $y
    lappend vss_ys $y
}

# The top plate reaches the VINT bus on TopMetal1, at a height where no
# pin of mant_comp has a line, 30 um above the bottom plate's band.
set top_y [expr {$m_y0 + 45.0}]
set vint_x [dict get $bus VINT]
ophlay::rect m6 [expr {$plate_right - 12.0}] [expr {$top_y - 1.0}] \
    [expr {$vint_x + 0.82}] [expr {$top_y + 1.0}]
ophlay::top_via $vint_x $top_y
# The discharge source's OUT and DIS lines run side by side, 3.45 um
# apart, from its pins to the buses and on to the right edge. A VSS line
# between them, tied to the VSS bus, takes the coupling that DIS would
# put on the integration node there.
lassign [at [dict get $pins dis] OUT] out_x out_y
lassign [at [dict get $pins dis] DIS] dis_x dis_y
set shield_y [ophlay::snap [expr {($out_y + $dis_y) / 2.0}]]
ophlay::wire m3 [expr {$out_x + 0.3}] $shield_y $ports_x $shield_y
ophlay::via_stack m3 m4 $vss_x $shield_y
lappend vss_ys $shield_y

set spans [ophlay::bus_route $taps $bus [dict create VINT [list $top_y]]]
set vss_low [tcl::mathfunc::min {*}$vss_ys]
set vss_high [tcl::mathfunc::max {*}$vss_ys]
ophlay::wire m4 $vss_x $vss_low $vss_x $vss_high
dict set spans VSS [list $vss_low $vss_high]

# ---- ports -------------------------------------------------------------
# Each port is the top end of its bus, carried on Metal3 to the right
# edge. The integration node is a port for the follower of the slice.

set ports {IIN VDET VLOW VMID VDUMP IB_BDI IB_CMP IB_DIS CLK_EXP BEGIN_EXP \
    BEGIN_MANT RESET INT DIS VINT VDD VSS}
set port_pins {}
foreach net $ports {
    set y [lindex [dict get $spans $net] 1]
    ophlay::wire m3 [dict get $bus $net] $y $ports_x $y
    lappend port_pins [list $net m3 [expr {$ports_x - 0.05}] $y]
}

# ---- netlist -----------------------------------------------------------

foreach line {
    "XBDI IIN VDET CG CG VINT VDUMP INT IB_BDI VDD VSS bdi"
    "XCINT VINT VSS cint"
    "XDIS IB_DIS VINT DIS VDD VSS dis_source"
    "XMANT VINT VLOW DIS BEGIN_MANT RESET IB_CMP VDD VSS mant_comp"
    "XEXP VINT VMID INT CLK_EXP BEGIN_EXP RESET VDD VSS exp_comp"
} {
    ophlay::block_device $line
}
ophlay::block_end $ports $port_pins "cells/pixel.tcl"
