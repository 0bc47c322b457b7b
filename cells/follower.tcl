# ----------------------------------------------------------------------
# follower.tcl   Rail-to-rail class-AB follower of the monitor output
# ----------------------------------------------------------------------

set core follower_core

# ---- parts -------------------------------------------------------------

set nbias [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 10 -ratio 2:6:2:2:2 -dummies 1 \
    -name follower_nbias]

# The folding sources are a pair with both gates on IB, because a mirror
# of 5:5 doubles its units into two rows and so their current.
set nfold [ophlay::pair -dev sg13_hv_nmos -w 1 -l 10 -pattern ABBABAABBA -dummies 1 \
    -name follower_nfold]

set npair [ophlay::pair -dev sg13_hv_nmos -w 10 -l 3 -pattern ABBAABBAABBAABBA -dummies 1 \
    -name follower_npair]
set nout  [ophlay::mirror -dev sg13_hv_nmos -w 0.6 -l 1.2 -ratio 10:10 -diode 0 -dummies 1 \
    -name follower_nout]
set pout  [ophlay::mirror -dev sg13_hv_pmos -w 0.6 -l 0.4 -ratio 10:10 -diode 0 -dummies 1 \
    -name follower_pout]
set ppair [ophlay::pair -dev sg13_hv_pmos -w 10 -l 1.5 -pattern ABBAABBAABBAABBA -dummies 1 \
    -name follower_ppair]
set pbias [ophlay::mirror -dev sg13_hv_pmos -w 4 -l 2 -ratio 2:6:2:2 -dummies 1 \
    -name follower_pbias]
set pload [ophlay::mirror -dev sg13_hv_pmos -w 2 -l 10 -ratio 8:8 -diode 0 -dummies 1 \
    -name follower_pload]
set cap   [ophlay::capbank -dev cap_cmim -w 20 -l 20 -units 10 -ratio 5:5 -name follower_cap]

# Single units: the cascodes, the floating source and the class-AB
# control of the two branches in mirror image about the bias stacks.
# name, type, W, L, drain, gate, source
set units {
    MN5   nmos 4   1   D1  CN  C1
    MP5   pmos 8   1   B1  CP  A1
    MP7   pmos 4   1   D1  ABP B1
    MN7   nmos 4   1   B1  ABN D1
    MNC   nmos 1   10  CN  CN  VSS
    MPC   pmos 2   10  CP  CP  VDD
    MPR1  pmos 0.6 0.4 PR  PR  VDD
    MPR2A pmos 4   1   ABP ABP PR
    MPR2B pmos 4   1   ABP ABP PR
    MNR2A nmos 4   1   ABN ABN NR
    MNR2B nmos 4   1   ABN ABN NR
    MNR1  nmos 0.6 1.2 NR  NR  VSS
    MN8   nmos 4   1   B2  ABN D2
    MP8   pmos 4   1   D2  ABP B2
    MP6   pmos 8   1   B2  CP  A2
    MN6   nmos 4   1   D2  CN  C2
}
set devices {}
foreach {name type w l drain gate source} $units {
    lappend devices [list $name $type $w $l $drain $gate $source]
}

# ---- placement ---------------------------------------------------------
# NMOS parts at the bottom, the single units above them and the PMOS
# parts at the top in one n-well. Every part ends at one right edge, so
# that its lines to the buses stay short.

ophlay::block_begin $core
set right 0.0
foreach cell [list $nbias $nfold $npair $nout $pout $ppair $pbias $pload] {
    lassign [ophlay::cell_box $cell] x0 y0 x1 y1
    set right [expr {max($right, $x1 - $x0)}]
}

proc place_part {instance cell gap} {
    upvar placed placed boxes boxes top top right right
    lassign [ophlay::cell_box $cell] x0 y0 x1 y1
    set x [ophlay::snap [expr {$right - $x1}]]
    set y [ophlay::snap [expr {$top + $gap - $y0}]]
    dict set placed $instance [ophlay::block_place $cell $instance $x $y]
    dict set boxes $instance [list [expr {$x + $x0}] [expr {$y + $y0}] \
        [expr {$x + $x1}] [expr {$y + $y1}]]
    set top [expr {$y + $y1}]
}

set placed {}
set top 0.0
place_part nbias $nbias 0
place_part nfold $nfold 1.2
place_part npair $npair 1.2
place_part nout $nout 1.2

# The unit rows end near the right edge too, with room for their straps.
set width 0.0
set previous {}
foreach device $devices {
    set l [lindex $device 3]
    if {$previous ne ""} {
        set width [expr {$width + ($previous + $l) / 2.0 + 1.28}]
    }
    set previous $l
}
set width [expr {$width + $l / 2.0 + 1.0}]
set rows_x [ophlay::snap [expr {$right - $width - 4.0}]]
set rows [ophlay::unit_rows $devices $rows_x [ophlay::snap [expr {$top + 1.5}]] -well VDD \
    -external {VSS VDD CN CP ABP ABN A1 A2 B1 B2 C1 C2 D1 D2} -full {A1 A2 C1 C2} \
    -order {n {D1 C1 C2 D2 B1 B2} p {D1 A1 A2 D2 B1 B2} g {CN CP ABN ABP}}]
lassign [dict get $rows box] rows_x0 rows_y0 rows_x1 rows_y1
set top $rows_y1

# The PMOS parts sit above a VDD strip that the well of the units reaches.
set strip_low [ophlay::snap [expr {$top + 0.6}]]
set top [expr {$strip_low + 0.36}]
place_part pout $pout 1.0
place_part ppair $ppair 1.5
place_part pbias $pbias 1.5
place_part pload $pload 1.5
set strip_high [ophlay::snap [expr {$top + 1.0}]]

proc at {placed instance pin} {
    return [lrange [dict get $placed $instance $pin] 1 2]
}

# ---- n-well of the PMOS parts ------------------------------------------

set p_left [expr {$right - [tcl::mathfunc::max {*}[lmap name {pout ppair pbias pload} {
    expr {[lindex [dict get $boxes $name] 2] - [lindex [dict get $boxes $name] 0]}
}]] - 1.0}]
foreach strip_y [list $strip_low $strip_high] {
    ophlay::block_tie ntap VDD $p_left $strip_y $right [expr {$strip_y + 0.36}]
}
ophlay::rect nwell [expr {$p_left - 0.62}] [expr {$rows_y1 - 0.98}] [expr {$right + 0.62}] \
    [expr {$strip_high + 0.98}]
set tie_x [expr {$right - 0.3}]
foreach strip_y [list $strip_low $strip_high] {
    ophlay::via_stack m1 m3 $tie_x [expr {$strip_y + 0.18}]
}

# ---- capacitor ---------------------------------------------------------
# The Miller capacitors lie above the n-well, off the active devices, so
# that their common plate on VOUT couples into no other net.

lassign [ophlay::cell_box $cap] cap_x0 cap_y0 cap_x1 cap_y1
set cap_x [ophlay::snap [expr {$right - $cap_x1}]]
set cap_y [ophlay::snap [expr {$strip_high + 3.0 - $cap_y0}]]
set cap_pins [ophlay::block_place $cap cap $cap_x $cap_y]

# ---- buses -------------------------------------------------------------
# One Metal4 bus a net right of the parts, fed by Metal3 from each pin
# and from the right end of each line of the units.

foreach instance {nfold npair ppair} {
    lassign [at $placed $instance B] body_x body_y
    ophlay::via_stack m1 m3 $body_x $body_y
}

# The gate strips of the mirrors without a diode are taken at their right
# ends, next to the buses.
set gate_taps {}
foreach {instance net} {nout D2 pout B2 pload B1} {
    lassign [at $placed $instance S] source_x source_y
    lassign [at $placed $instance G] gate_x gate_y
    ophlay::wire m3 [expr {$source_x - 0.9}] $gate_y $source_x $gate_y
    dict lappend gate_taps $net [list $source_x $gate_y]
}

set taps [dict create \
    VSS  [list [at $placed nbias S] [at $placed nfold S] [at $placed nfold B] \
               [at $placed nout S] [at $placed npair B]] \
    VDD  [list [at $placed pout S] [at $placed pbias S] [at $placed pload S] \
               [at $placed ppair B] [list $tie_x [expr {$strip_low + 0.18}]] \
               [list $tie_x [expr {$strip_high + 0.18}]]] \
    VOUT [list [at $placed nout D1] [at $placed nout D2] [at $placed pout D1] \
               [at $placed pout D2]] \
    A1   [list [at $placed npair DB] [at $placed pload D1]] \
    A2   [list [at $placed npair DA] [at $placed pload D2]] \
    C1   [list [at $placed nfold DA] [at $placed ppair DB]] \
    C2   [list [at $placed nfold DB] [at $placed ppair DA]] \
    TN   [list [at $placed nbias D2] [at $placed npair S]] \
    TP   [list [at $placed pbias D2] [at $placed ppair S]] \
    IB   [list [at $placed nbias D1] [at $placed nfold GA] [at $placed nfold GB]] \
    PB   [list [at $placed nbias D3] [at $placed pbias D1]] \
    ABP  [list [at $placed nbias D4]] \
    ABN  [list [at $placed pbias D3]] \
    CP   [list [at $placed nbias D5]] \
    CN   [list [at $placed pbias D4]] \
    VINP [list [at $placed npair GA] [at $placed ppair GA]] \
    VINN [list [at $placed npair GB] [at $placed ppair GB]]]
foreach source [list $gate_taps [dict get $rows taps]] {
    dict for {net points} $source {
        foreach point $points {
            dict lappend taps $net $point
        }
    }
}

# The supplies and the output get wide buses. The matched nets sit side
# by side, A1 with A2 and C1 with C2.
set bus_x [expr {max($right, $rows_x1) + 2.5}]
set bus {}
foreach net {VSS VDD VOUT} {
    dict set bus $net $bus_x
    set bus_x [expr {$bus_x + 2.0}]
}
set bus_x [expr {$bus_x - 0.6}]
foreach net {A1 A2 C1 C2 B1 B2 D1 D2 TN TP PB CP CN ABP ABN IB VINP VINN} {
    dict set bus $net $bus_x
    set bus_x [expr {$bus_x + 0.8}]
}
set ports_x [expr {$bus_x + 0.6}]

# The common plate leaves the capacitor on a Metal5 tab to the VOUT bus,
# below the rows of units, and each top plate on TopMetal1 to its bus.
lassign [dict get $cap_pins T1] layer t1_x t1_y
lassign [dict get $cap_pins T2] layer t2_x t2_y
set tab_y [expr {$cap_y + 10.0}]
set out_x [dict get $bus VOUT]
ophlay::rect m5 [expr {$cap_x + $cap_x1 - 8.0}] [expr {$tab_y - 1.0}] \
    [expr {$out_x + 0.3}] [expr {$tab_y + 1.0}]
ophlay::via via4 $out_x $tab_y
ophlay::rect m4 [expr {$out_x - 0.19}] [expr {$tab_y - 0.19}] \
    [expr {$out_x + 0.19}] [expr {$tab_y + 0.19}]
foreach {net x y} [list A2 $t1_x $t1_y C2 $t2_x $t2_y] {
    ophlay::wire m6 $x $y [dict get $bus $net] $y 1.64
    ophlay::top_via [dict get $bus $net] $y
}

# VSS reaches the bottom edge on Metal1, where the ring joins it.
set edge_y [expr {[lindex [dict get $boxes nbias] 1] - 0.4}]
ophlay::via_stack m1 m4 [dict get $bus VSS] $edge_y
set spans [ophlay::bus_route $taps $bus [dict create VSS [list $edge_y] \
    VOUT [list $tab_y] A2 [list $t1_y] C2 [list $t2_y]]]
foreach net {VSS VDD VOUT} {
    lassign [dict get $spans $net] low high
    ophlay::wire m4 [dict get $bus $net] $low [dict get $bus $net] $high 1.2
}

# Every Metal3 line of a folding node runs on past its bus to that of its
# twin, so that both nodes of a pair carry lines of one length.
foreach {near far} {A1 A2 C1 C2} {
    foreach point [dict get $taps $near] {
        lassign $point tap_x tap_y
        ophlay::wire m3 [dict get $bus $near] $tap_y [dict get $bus $far] $tap_y
    }
}

# ---- ports -------------------------------------------------------------

set pins {}
foreach {net port} {VINP VINP VINN VINN VOUT VOUT IB IB VDD VDD_FOL} {
    set y [lindex [dict get $spans $net] 1]
    ophlay::via_stack m3 m4 [dict get $bus $net] $y
    ophlay::wire m3 [dict get $bus $net] $y $ports_x $y
    lappend pins [list $port m3 [expr {$ports_x - 0.05}] $y]
}
lappend pins [list VSS_FOL m1 [dict get $bus VSS] $edge_y]

# ---- netlist -----------------------------------------------------------

foreach line {
    "XMB1 IB IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMNT TN IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=6"
    "XMB2 PB IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMB3 ABP IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMB4 CP IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMDB VSS_FOL VSS_FOL VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMN3 C1 IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=5"
    "XMN4 C2 IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=5"
    "XMDF VSS_FOL VSS_FOL VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMN1 A2 VINP TN VSS_FOL sg13_hv_nmos w=10u l=3u ng=1 m=8"
    "XMN2 A1 VINN TN VSS_FOL sg13_hv_nmos w=10u l=3u ng=1 m=8"
    "XMDN TN TN TN VSS_FOL sg13_hv_nmos w=10u l=3u ng=1 m=2"
    "XMNO VOUT D2 VSS_FOL VSS_FOL sg13_hv_nmos w=0.6u l=1.2u ng=1 m=20"
    "XMDNO VSS_FOL VSS_FOL VSS_FOL VSS_FOL sg13_hv_nmos w=0.6u l=1.2u ng=1 m=2"
    "XMPO VOUT B2 VDD_FOL VDD_FOL sg13_hv_pmos w=0.6u l=0.4u ng=1 m=20"
    "XMDPO VDD_FOL VDD_FOL VDD_FOL VDD_FOL sg13_hv_pmos w=0.6u l=0.4u ng=1 m=2"
    "XMP1 C2 VINP TP VDD_FOL sg13_hv_pmos w=10u l=1.5u ng=1 m=8"
    "XMP2 C1 VINN TP VDD_FOL sg13_hv_pmos w=10u l=1.5u ng=1 m=8"
    "XMDP TP TP TP VDD_FOL sg13_hv_pmos w=10u l=1.5u ng=1 m=2"
    "XMPB PB PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2"
    "XMPT TP PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=6"
    "XMPB2 ABN PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2"
    "XMPB3 CN PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2"
    "XMDPB VDD_FOL VDD_FOL VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2"
    "XMP3 A1 B1 VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=8"
    "XMP4 A2 B1 VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=8"
    "XMDL VDD_FOL VDD_FOL VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=2"
    "XCC1 A2 VOUT cap_cmim w=20u l=20u m=5"
    "XCC2 C2 VOUT cap_cmim w=20u l=20u m=5"
} {
    ophlay::block_device $line
}
foreach line [dict get $rows lines] {
    ophlay::block_device [string map {VSS VSS_FOL VDD VDD_FOL} $line]
}
ophlay::block_end {VINP VINN VOUT IB VDD_FOL VSS_FOL} $pins "cells/follower.tcl"

# ---- ring --------------------------------------------------------------

ophlay::ring -type psub -around $core -net VSS_FOL -name follower
