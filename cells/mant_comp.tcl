# ----------------------------------------------------------------------
# mant_comp.tcl   Mantissa comparator with its begin logic and reset
# ----------------------------------------------------------------------

set core mant_comp_core

# ---- parts -------------------------------------------------------------

set nbias [ophlay::mirror -dev sg13_hv_nmos -w 2 -l 10 -ratio 2:2 -dummies 1 \
    -name mant_comp_nbias]
set loads [ophlay::mirror -dev sg13_hv_nmos -w 2 -l 8 -ratio 2:2 -dummies 1 \
    -name mant_comp_loads]
set pbias [ophlay::mirror -dev sg13_hv_pmos -w 1 -l 5 -ratio 2:8:2 -dummies 1 \
    -name mant_comp_pbias]
set pair  [ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -pattern ABBA -dummies 1 \
    -name mant_comp_pair]

# Single units: the switches that turn the bias off, the second stage,
# the inverters, the NOR gates of the begin logic and the reset switch,
# each gate's units in neighbouring columns so that its nets stay short.
# name, type, W, L, drain, gate, source
set units {
    MEN  nmos 1 0.45 NS         EN         VSS
    MCL  pmos 1 0.4  IB         EN         VDD
    MPU  pmos 1 0.4  BP         EN         VDD
    MPX  pmos 1 0.4  X2         EN         VDD
    ME2  nmos 1 0.45 EN         DISB       VSS
    ME1  pmos 1 0.4  EN         DISB       VDD
    MN2  nmos 1 2    X2         O1         VSS
    MOD  nmos 1 0.45 O1         DISB       VSS
    MI2  nmos 1 0.45 TRIP       X2         VSS
    MI1  pmos 1 0.4  TRIP       X2         VDD
    MR1  pmos 2 0.4  N1         TRIP       VDD
    MR2  pmos 2 0.4  N2         RESET      N1
    MR3  pmos 2 0.4  DIS        DISB       N2
    MR4  nmos 1 0.45 DIS        TRIP       VSS
    MR5  nmos 1 0.45 DIS        RESET      VSS
    MR6  nmos 1 0.45 DIS        DISB       VSS
    MS1  pmos 2 0.4  N3         BEGIN_MANT VDD
    MS2  pmos 2 0.4  DISB       DIS        N3
    MS3  nmos 1 0.45 DISB       BEGIN_MANT VSS
    MS4  nmos 1 0.45 DISB       DIS        VSS
    MRS  nmos 1 1    VINT       RESET      VLOW
}
set devices {}
foreach {name type w l drain gate source} $units {
    lappend devices [list $name $type $w $l $drain $gate $source]
}

# ---- placement ---------------------------------------------------------
# NMOS parts at the bottom, the single units above them, and the PMOS
# parts at the top in one n-well with the PMOS units' well.

ophlay::block_begin $core
set placed {}
set y 0.0
set top -1e9
foreach {instance cell gap} [list nbias $nbias 0 loads $loads 1.2] {
    lassign [ophlay::cell_box $cell] x0 y0 x1 y1
    if {$instance ne "nbias"} {
        set y [expr {$top + $gap - $y0}]
    }
    dict set placed $instance [ophlay::block_place $cell $instance 0 $y]
    dict set boxes $instance [list $x0 [expr {$y + $y0}] $x1 [expr {$y + $y1}]]
    set top [expr {$y + $y1}]
}

# Nets of the units alone stay inside their rows.
set rows [ophlay::unit_rows $devices 1.0 [expr {$top + 1.2}] -well VDD -external {
    NS IB BP X2 O1 VINT VLOW DIS RESET BEGIN_MANT
}]
lassign [dict get $rows box] rows_x0 rows_y0 rows_x1 rows_y1
set top $rows_y1

# The PMOS parts sit above a VDD strip that the well of the units reaches.
set strip_low [expr {$top + 0.6}]
set y [expr {$strip_low + 0.36 + 1.0}]
foreach {instance cell gap} [list pbias $pbias 0 pair $pair 1.5] {
    lassign [ophlay::cell_box $cell] x0 y0 x1 y1
    if {$instance ne "pbias"} {
        set y [expr {$top + $gap}]
    }
    set y [expr {$y - $y0}]
    dict set placed $instance [ophlay::block_place $cell $instance 0 $y]
    dict set boxes $instance [list $x0 [expr {$y + $y0}] $x1 [expr {$y + $y1}]]
    set top [expr {$y + $y1}]
}

proc at {placed instance pin} {
    return [lrange [dict get $placed $instance $pin] 1 2]
}

# ---- n-well of the PMOS parts ------------------------------------------

set p_right [expr {max([lindex [dict get $boxes pbias] 2], [lindex [dict get $boxes pair] 2])}]
set right [expr {max($p_right, $rows_x1)}]
ophlay::block_tie ntap VDD -3.0 $strip_low $p_right [expr {$strip_low + 0.36}]
ophlay::rect nwell -3.62 [expr {$rows_y1 - 0.98}] [expr {$p_right + 0.62}] \
    [expr {[lindex [dict get $boxes pair] 3]}]
set tie_x [expr {$p_right - 0.3}]
ophlay::via_stack m1 m3 $tie_x [expr {$strip_low + 0.18}]
lassign [at $placed pair B] body_x body_y
ophlay::via_stack m1 m3 $body_x $body_y

# ---- buses -------------------------------------------------------------
# One Metal4 bus a net right of everything, fed by Metal3 from each pin
# and from the right end of each line of the units.

set taps [dict create \
    VSS  [list [at $placed loads S]] \
    VDD  [list [at $placed pbias S] [list $tie_x [expr {$strip_low + 0.18}]] \
               [list $body_x $body_y]] \
    IB   [list [at $placed nbias D1]] \
    NS   [list [at $placed nbias S]] \
    BP   [list [at $placed nbias D2] [at $placed pbias D1]] \
    TAIL [list [at $placed pbias D2] [at $placed pair S]] \
    X2   [list [at $placed pbias D3]] \
    O1   [list [at $placed pair DA] [at $placed loads D2]] \
    OL   [list [at $placed pair DB] [at $placed loads D1]] \
    VINT [list [at $placed pair GA]] \
    VLOW [list [at $placed pair GB]]]
dict for {net points} [dict get $rows taps] {
    foreach point $points {
        dict lappend taps $net $point
    }
}

set bus_x [expr {$right + 2.5}]
set nets {}
foreach net [dict keys $taps] {
    if {[llength [dict get $taps $net]] > 1 || $net in {IB VINT VLOW DIS RESET BEGIN_MANT VDD VSS}} {
        lappend nets $net
        dict set bus $net $bus_x
        set bus_x [expr {$bus_x + 0.8}]
    } else {
        dict unset taps $net
    }
}
set ports_x [expr {$bus_x + 0.6}]

# VSS reaches the bottom edge on Metal1, where the ring joins it.
set edge_y [expr {[lindex [dict get $boxes nbias] 1] - 0.4}]
ophlay::via_stack m1 m4 [dict get $bus VSS] $edge_y
set spans [ophlay::bus_route $taps $bus [dict create VSS [list $edge_y]]]

# ---- ports -------------------------------------------------------------

set pins {}
foreach net {VINT VLOW DIS BEGIN_MANT RESET IB VDD} {
    set y [lindex [dict get $spans $net] 1]
    ophlay::wire m3 [dict get $bus $net] $y $ports_x $y
    lappend pins [list $net m3 [expr {$ports_x - 0.05}] $y]
}
lappend pins [list VSS m1 [dict get $bus VSS] $edge_y]

# ---- netlist -----------------------------------------------------------

foreach line {
    "XMB1 IB IB NS VSS sg13_hv_nmos w=2u l=10u ng=1 m=2"
    "XMB2 BP IB NS VSS sg13_hv_nmos w=2u l=10u ng=1 m=2"
    "XMBD NS NS NS VSS sg13_hv_nmos w=2u l=10u ng=1 m=2"
    "XML1 OL OL VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2"
    "XML2 O1 OL VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2"
    "XMLD VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2"
    "XMPB BP BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=2"
    "XMT TAIL BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=8"
    "XMP2 X2 BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=2"
    "XMPD VDD VDD VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=2"
    "XMA O1 VINT TAIL VDD sg13_hv_pmos w=8u l=1u ng=1 m=2"
    "XMB OL VLOW TAIL VDD sg13_hv_pmos w=8u l=1u ng=1 m=2"
    "XMAD TAIL TAIL TAIL VDD sg13_hv_pmos w=8u l=1u ng=1 m=2"
} {
    ophlay::block_device $line
}
foreach line [dict get $rows lines] {
    ophlay::block_device $line
}
ophlay::block_end {VINT VLOW DIS BEGIN_MANT RESET IB VDD VSS} $pins "cells/mant_comp.tcl"

# ---- ring --------------------------------------------------------------

ophlay::ring -type psub -around $core -net VSS -name mant_comp
