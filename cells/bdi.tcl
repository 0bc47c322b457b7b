# ----------------------------------------------------------------------
# bdi.tcl   BDI input: common-gate device, shutter and op-amp
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set core bdi_core

# ---- common-gate device ------------------------------------------------
# Eight 8/1 units in their own n-well, which is tied to their source, the
# input node. The ring is that tie, so its net is IIN.

set cg [ophlay::mirror -dev sg13_hv_pmos -w 8 -l 1 -ratio 4:4 -diode 0 -dummies 1 \
    -name bdi_cg_array]
ophlay::block_begin bdi_cg_core
set pins [ophlay::block_place $cg array 0 0]
lassign [dict get $pins S] layer source_x source_y
set edge_x [expr {$source_x + 1.0}]
ophlay::wire m3 $source_x $source_y $edge_x $source_y
ophlay::via_stack m1 m3 $edge_x $source_y
ophlay::block_device "XMCG D G IIN IIN sg13_hv_pmos w=8u l=1u ng=1 m=8"
ophlay::block_device "XMDUMMY IIN IIN IIN IIN sg13_hv_pmos w=8u l=1u ng=1 m=2"
ophlay::block_end {D1 D2 G IIN} [list [concat D1 [dict get $pins D1]] \
    [concat D2 [dict get $pins D2]] [concat G [dict get $pins G]] \
    [list IIN m1 $edge_x $source_y]] "cells/bdi.tcl"
set cg_ring [ophlay::ring -type ntap -around bdi_cg_core -net IIN -name bdi_cg]

# ---- amplifier ---------------------------------------------------------
# bdi_amp is built by its own script first, in a scope of its own so that
# its variables leave this script's alone.

if {![file exists [ophlay::path manifest bdi_amp]]} {
    apply {{path} {source $path}} [file join $root cells bdi_amp.tcl]
}

ophlay::block_begin $core
set amp [ophlay::block_place bdi_amp amp 0 0]
lassign [ophlay::cell_box bdi_amp] amp_x0 amp_y0 amp_x1 amp_y1

proc at {pins name} {
    return [lrange [dict get $pins $name] 1 2]
}

# ---- buses -------------------------------------------------------------

set bus_x [expr {$amp_x1 + 2.0}]
foreach net {VSS VDD IIN VDET IB D VINT VDUMP INT INTB AMP_OUT CG_GATE} {
    dict set bus $net $bus_x
    set bus_x [expr {$bus_x + 0.8}]
}
set ports_x [expr {$bus_x + 0.6}]

# The op-amp's pins lie on its Metal4 buses. Each is carried up past its
# ring and over on Metal3 to the bus of its net.
set channel [expr {$amp_y1 + 1.8}]
set taps {}
foreach {pin net} {INP VDET INN IIN OUT AMP_OUT IB IB VDD VDD} {
    lassign [at $amp $pin] x y
    ophlay::wire m4 $x $y $x $channel
    ophlay::via_stack m3 m4 $x $channel
    dict lappend taps $net [list $x $channel]
    set channel [expr {$channel + 0.6}]
}

# ---- common-gate device placement --------------------------------------

lassign [ophlay::cell_box $cg_ring] cg_x0 cg_y0 cg_x1 cg_y1
set cg_y [expr {$channel + 1.5 - $cg_y0}]
set cg_pins [ophlay::block_place $cg_ring cg [expr {-$cg_x0}] $cg_y]
dict lappend taps D [at $cg_pins D1] [at $cg_pins D2]
dict lappend taps CG_GATE [at $cg_pins G]
dict lappend taps IIN [at $cg_pins IIN]

# ---- shutter and inverter ----------------------------------------------
# The units sit above the common-gate device, so that no line of theirs
# shares a height with its pins. NMOS units in one row with their gates
# up, PMOS units above them turned
# over and set half a pitch aside so that the gate stubs of the two rows
# never share a column, the gate lines INT and INTB between the rows and
# the source and drain lines outside, nearest first as listed.
set nmos [ophlay::unit_geometry 10 0.45]
set pmos [ophlay::unit_geometry 10 0.4]
set row_x 4.0
set n_y [expr {$cg_y + $cg_y1 + 1.5 + [dict get $nmos body] + 0.65 + 0.6 * 4}]
set n_lines {D VINT VDUMP INTB VSS}
set p_lines {D VINT VDUMP INTB VDD}
set gate_lines {INT INTB}

set first [expr {$n_y - [dict get $nmos body] - 0.65}]
foreach net $n_lines {
    dict set n_line $net $first
    set first [expr {$first - 0.6}]
}
set gate_y [expr {$n_y + [dict get $nmos body] + 0.65}]
foreach net $gate_lines {
    dict set g_line $net $gate_y
    set gate_y [expr {$gate_y + 0.6}]
}
set p_y [expr {$gate_y - 0.6 + 0.65 + [dict get $pmos body]}]
set first [expr {$p_y + [dict get $pmos body] + 0.65}]
foreach net $p_lines {
    dict set p_line $net $first
    set first [expr {$first + 0.6}]
}
set strip_low [expr {$first + 0.3}]

# unit, left and right terminal, gate
set n_units {
    MS1 VINT  D     INT
    MS3 VDUMP D     INTB
    MI2 VSS   INTB  INT
}
set p_units {
    MS2 VINT  D     INTB
    MS4 VDUMP D     INT
    MI1 VDD   INTB  INT
}
set pitch 3.4
set x $row_x
set lines_left [expr {$row_x - 1.0}]
foreach {name left right gate} $n_units {
    ophlay::block_unit sg13_hv_nmos 10 0.45 $name $x $n_y
    set reach [lindex [dict values $n_line] end]
    ophlay::unit_stub $nmos $x $n_y 1 -1 [dict get $n_line $left] $reach
    ophlay::unit_stub $nmos $x $n_y 1 1 [dict get $n_line $right] $reach
    set top [ophlay::gate_pad $nmos $x $n_y 1]
    ophlay::wire m2 $x $top $x [expr {[lindex [dict values $g_line] end] + 0.05}] 0.2
    ophlay::via via2 $x [dict get $g_line $gate]
    set x [expr {$x + $pitch}]
}
set x [expr {$row_x + $pitch / 2}]
foreach {name left right gate} $p_units {
    ophlay::block_unit sg13_hv_pmos 10 0.4 $name $x $p_y v
    set reach [lindex [dict values $p_line] end]
    ophlay::unit_stub $pmos $x $p_y -1 -1 [dict get $p_line $left] $reach
    ophlay::unit_stub $pmos $x $p_y -1 1 [dict get $p_line $right] $reach
    set bottom [ophlay::gate_pad $pmos $x $p_y -1]
    ophlay::wire m2 $x $bottom $x [expr {[lindex [dict values $g_line] 0] - 0.05}] 0.2
    ophlay::via via2 $x [dict get $g_line $gate]
    set x [expr {$x + $pitch}]
}
set row_right [expr {$x - $pitch + 1.5}]

# n-well of the PMOS units, tied to VDD
ophlay::block_tie ntap VDD $lines_left $strip_low $row_right [expr {$strip_low + 0.36}]
ophlay::rect nwell [expr {$lines_left - 0.62}] [expr {$p_y - [dict get $pmos body] - 0.3}] \
    [expr {$row_right + 0.62}] [expr {$strip_low + 0.98}]
set tie_x [expr {$row_right - 0.3}]
ophlay::via_stack m1 m3 $tie_x [expr {$strip_low + 0.18}]
ophlay::wire m3 $tie_x [expr {$strip_low + 0.18}] $tie_x [dict get $p_line VDD]

foreach lines [list $n_line $g_line $p_line] {
    dict for {net y} $lines {
        dict lappend taps $net [list $lines_left $y]
    }
}

# ---- VSS ---------------------------------------------------------------
# The op-amp's own ring is VSS, joined on Metal1 to the bus, which runs
# down to the bottom edge, where the outer ring joins it.
set vss_x [dict get $bus VSS]
set join_y [expr {$amp_y0 + 6.0}]
ophlay::wire m1 [expr {$amp_x1 - 0.2}] $join_y $vss_x $join_y
ophlay::via_stack m1 m4 $vss_x $join_y
set edge_y [expr {$amp_y0 - 0.4}]
ophlay::via_stack m1 m4 $vss_x $edge_y
set spans [ophlay::bus_route $taps $bus [dict create VSS [list $edge_y $join_y]]]

# ---- ports -------------------------------------------------------------
# The op-amp output and the common-gate gate stay apart here and are joined
# in the parent, so that a bench can break the loop between them. Their
# buses are the rightmost two, so that their port lines, which run on to
# the right edge, meet no tap line of a bus further right.

set pins {}
foreach net {IIN VDET AMP_OUT CG_GATE VINT VDUMP INT IB VDD} {
    set y [lindex [dict get $spans $net] 1]
    ophlay::wire m3 [dict get $bus $net] $y $ports_x $y
    lappend pins [list $net m3 [expr {$ports_x - 0.05}] $y]
}
lappend pins [list VSS m1 $vss_x $edge_y]

# ---- netlist -----------------------------------------------------------

set amp_lines [dict get [ophlay::netlist_devices [ophlay::path spice bdi_amp]] lines]
foreach line $amp_lines {
    set mapped {}
    foreach word $line {
        lappend mapped [string map {INP VDET INN IIN OUT AMP_OUT} $word]
    }
    ophlay::block_device $mapped
}
foreach line {
    "XMCG D CG_GATE IIN IIN sg13_hv_pmos w=8u l=1u ng=1 m=8"
    "XMDUMMY IIN IIN IIN IIN sg13_hv_pmos w=8u l=1u ng=1 m=2"
    "XMI1 INTB INT VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1"
    "XMI2 INTB INT VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1"
    "XMS1 D INT VINT VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1"
    "XMS2 D INTB VINT VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1"
    "XMS3 D INTB VDUMP VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1"
    "XMS4 D INT VDUMP VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1"
} {
    ophlay::block_device $line
}
ophlay::block_end {IIN VDET AMP_OUT CG_GATE VINT VDUMP INT IB VDD VSS} $pins "cells/bdi.tcl"

# ---- ring --------------------------------------------------------------

ophlay::ring -type psub -around $core -net VSS -name bdi
