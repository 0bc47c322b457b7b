# ----------------------------------------------------------------------
# bdi_amp.tcl   Folded-cascode op-amp of the BDI input
# ----------------------------------------------------------------------

set core bdi_amp_core

# ---- parts -------------------------------------------------------------

set nbias [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 5 -ratio 1:1:1 -dummies 1 \
    -name bdi_amp_nbias]
set pair  [ophlay::pair -dev sg13_hv_nmos -w 4 -l 2 -pattern ABBA -dummies 1 \
    -name bdi_amp_pair]
set nlow  [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 5 -ratio 1:1 -diode 0 -dummies 1 \
    -name bdi_amp_nlow]
set ncas  [ophlay::mirror -dev sg13_hv_nmos -w 10 -l 2 -ratio 2:2 -diode 0 -dummies 1 \
    -name bdi_amp_ncas]
set pbias [ophlay::mirror -dev sg13_hv_pmos -w 1 -l 5 -ratio 2:3:3 -dummies 1 \
    -name bdi_amp_pbias]
set pcas  [ophlay::mirror -dev sg13_hv_pmos -w 10 -l 2 -ratio 2:2 -diode 0 -dummies 1 \
    -name bdi_amp_pcas]
set cap   [ophlay::capbank -dev cap_cmim -w 20 -l 20 -units 4 -name bdi_amp_cap]

# ---- placement ---------------------------------------------------------
# The parts are stacked in one column, NMOS below and PMOS above, and
# the compensation capacitor lies over the PMOS parts.

ophlay::block_begin $core
set y 0.0
set top -1e9
set placed {}
foreach {instance cell gap} [list \
        nbias $nbias 0 pair $pair 1.2 nlow $nlow 1.2 ncas_l $ncas 1.2 ncas_r $ncas 1.2 \
        pbias $pbias 4.5 pcas_l $pcas 1.5 pcas_r $pcas 1.5] {
    lassign [ophlay::cell_box $cell] x0 y0 x1 y1
    if {$instance ne "nbias"} {
        set y [expr {$top + $gap - $y0}]
    }
    dict set placed $instance [ophlay::block_place $cell $instance 0 $y]
    dict set boxes $instance [list $x0 [expr {$y + $y0}] $x1 [expr {$y + $y1}]]
    set top [expr {$y + $y1}]
}

proc at {placed instance pin} {
    return [lrange [dict get $placed $instance $pin] 1 2]
}

# ---- n-well and ties of the PMOS parts ---------------------------------
# One n-well covers the PMOS parts, tied to VDD by a strip below and one
# above them, so that every PMOS device lies within 20 um of a tie.
set p_low  [lindex [dict get $boxes pbias] 1]
set p_high [lindex [dict get $boxes pcas_r] 3]
set p_right [lindex [dict get $boxes pbias] 2]
set strip_low  [expr {$p_low - 1.2}]
set strip_high [expr {$p_high + 0.8}]
foreach strip_y [list $strip_low $strip_high] {
    ophlay::block_tie ntap VDD -3.0 $strip_y $p_right [expr {$strip_y + 0.36}]
}
ophlay::rect nwell -3.62 [expr {$strip_low - 0.62}] [expr {$p_right + 0.62}] \
    [expr {$strip_high + 0.98}]

# ---- substrate tie of the cascode mirrors -------------------------------
# The ring is more than 20 um from the right-hand units of the two cascode
# mirrors, so a strip right of them ties the substrate to VSS there.
# Its via sits in the gap between the two mirrors.
lassign [dict get $boxes ncas_l] low_left low_bottom low_right low_top
lassign [dict get $boxes ncas_r] high_left high_bottom high_right high_top
set sub_x [expr {max($low_right, $high_right) + 0.65}]
ophlay::block_tie psub VSS $sub_x $low_bottom [expr {$sub_x + 0.36}] $high_top
set sub_tap [list [expr {$sub_x + 0.18}] [expr {($low_top + $high_bottom) / 2.0}]]

# ---- capacitor ---------------------------------------------------------

lassign [ophlay::cell_box $cap] cap_x0 cap_y0 cap_x1 cap_y1
set cap_y [expr {($p_low + $p_high) / 2.0 - ($cap_y0 + $cap_y1) / 2.0}]
set cap_pins [ophlay::block_place $cap cap 0 $cap_y]

# ---- buses -------------------------------------------------------------
# One Metal4 bus a net right of the parts, fed by Metal3 from each pin.

set bus_x [expr {$p_right + 2.5}]
set nets {VSS VDD IB TAIL BP FL FR X NL NR INP INN OUT}
foreach net $nets {
    dict set bus $net $bus_x
    set bus_x [expr {$bus_x + 0.8}]
}

# pair body strip, carried up to Metal3
lassign [at $placed pair B] body_x body_y
ophlay::via_stack m1 m3 $body_x $body_y

# ties, carried up to Metal3 at their right ends
set tie_x [expr {$p_right - 0.3}]
foreach strip_y [list $strip_low $strip_high] {
    ophlay::via_stack m1 m3 $tie_x [expr {$strip_y + 0.18}]
}
ophlay::via_stack m1 m3 {*}$sub_tap

set taps [dict create \
    VSS  [list [at $placed nbias S] [at $placed nlow S] [list $body_x $body_y] $sub_tap] \
    VDD  [list [at $placed pbias S] [list $tie_x [expr {$strip_low + 0.18}]] \
               [list $tie_x [expr {$strip_high + 0.18}]]] \
    IB   [list [at $placed nbias D1]] \
    TAIL [list [at $placed nbias D2] [at $placed pair S]] \
    BP   [list [at $placed nbias D3] [at $placed pbias D1] [at $placed pcas_l G] \
               [at $placed pcas_r G]] \
    FL   [list [at $placed pair DA] [at $placed pbias D2] [at $placed pcas_l S]] \
    FR   [list [at $placed pair DB] [at $placed pbias D3] [at $placed pcas_r S]] \
    X    [list [at $placed nlow G] [at $placed ncas_l D1] [at $placed ncas_l D2] \
               [at $placed ncas_l G] [at $placed ncas_r G] [at $placed pcas_l D1] \
               [at $placed pcas_l D2]] \
    NL   [list [at $placed nlow D1] [at $placed ncas_l S]] \
    NR   [list [at $placed nlow D2] [at $placed ncas_r S]] \
    INP  [list [at $placed pair GA]] \
    INN  [list [at $placed pair GB]] \
    OUT  [list [at $placed ncas_r D1] [at $placed ncas_r D2] [at $placed pcas_r D1] \
               [at $placed pcas_r D2]]]

# The common plate leaves the capacitor on a Metal5 tab to the VSS bus,
# and the top plates on TopMetal1 to the OUT bus, both right of the MIM.
lassign [dict get $cap_pins T1] layer t1_x t1_y
set pitch [dict get [json::json2dict [ophlay::read_manifest $cap]] array pitch_x]
set row_high [expr {$t1_y + $pitch}]
set tab_y $t1_y
ophlay::rect m5 [expr {$cap_x1 - 0.3}] [expr {$tab_y - 1.0}] \
    [expr {[dict get $bus VSS] + 0.3}] [expr {$tab_y + 1.0}]
ophlay::via via4 [dict get $bus VSS] $tab_y
ophlay::rect m4 [expr {[dict get $bus VSS] - 0.19}] [expr {$tab_y - 0.19}] \
    [expr {[dict get $bus VSS] + 0.19}] [expr {$tab_y + 0.19}]
ophlay::wire m6 [expr {$t1_x + $pitch}] $row_high [dict get $bus OUT] $row_high 1.64
ophlay::top_via [dict get $bus OUT] $row_high

# VSS reaches the bottom edge on Metal1, where the ring joins it.
set edge_y [expr {[lindex [dict get $boxes nbias] 1] - 0.4}]
ophlay::via_stack m1 m4 [dict get $bus VSS] $edge_y
set spans [ophlay::bus_route $taps $bus [dict create VSS [list $edge_y $tab_y] \
    OUT [list $row_high]]]

# ---- ports -------------------------------------------------------------

set pins {}
foreach net {INP INN OUT IB VDD} {
    lappend pins [list $net m4 [dict get $bus $net] [lindex [dict get $spans $net] 1]]
}
lappend pins [list VSS m1 [dict get $bus VSS] $edge_y]

# ---- netlist -----------------------------------------------------------

foreach line {
    "XMB1 IB IB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2"
    "XMT TAIL IB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2"
    "XMB2 BP IB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2"
    "XMDUMMY1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=4"
    "XM1 FL INP TAIL VSS sg13_hv_nmos w=4u l=2u ng=1 m=2"
    "XM2 FR INN TAIL VSS sg13_hv_nmos w=4u l=2u ng=1 m=2"
    "XMDUMMY2 TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=2u ng=1 m=2"
    "XM7 NL X VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2"
    "XM9 NR X VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2"
    "XMDUMMY3 VSS VSS VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=4"
    "XM8 X X NL VSS sg13_hv_nmos w=10u l=2u ng=1 m=4"
    "XMDUMMY4 NL NL NL VSS sg13_hv_nmos w=10u l=2u ng=1 m=2"
    "XM10 OUT X NR VSS sg13_hv_nmos w=10u l=2u ng=1 m=4"
    "XMDUMMY5 NR NR NR VSS sg13_hv_nmos w=10u l=2u ng=1 m=2"
    "XMPB BP BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=4"
    "XM3 FL BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=6"
    "XM4 FR BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=6"
    "XMDUMMY6 VDD VDD VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=4"
    "XM5 X BP FL VDD sg13_hv_pmos w=10u l=2u ng=1 m=4"
    "XMDUMMY7 FL FL FL VDD sg13_hv_pmos w=10u l=2u ng=1 m=2"
    "XM6 OUT BP FR VDD sg13_hv_pmos w=10u l=2u ng=1 m=4"
    "XMDUMMY8 FR FR FR VDD sg13_hv_pmos w=10u l=2u ng=1 m=2"
    "XCC OUT VSS cap_cmim w=20u l=20u m=4"
} {
    ophlay::block_device $line
}
ophlay::block_end {INP INN OUT IB VDD VSS} $pins "cells/bdi_amp.tcl"

# ---- ring --------------------------------------------------------------

ophlay::ring -type psub -around $core -net VSS -name bdi_amp
