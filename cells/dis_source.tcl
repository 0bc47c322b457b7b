# ----------------------------------------------------------------------
# dis_source.tcl   Cascoded discharge current source with switches
# ----------------------------------------------------------------------

set core dis_source_core

# ---- parts -------------------------------------------------------------

set mirror  [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 10 -ratio 1:1 -dummies 1 \
    -name dis_source_mirror]
set cascode [ophlay::mirror -dev sg13_hv_nmos -w 10 -l 2 -ratio 4:4 -diode 0 -dummies 1 \
    -name dis_source_cascode]
set decap   [ophlay::mirror -dev sg13_hv_nmos -w 10 -l 5 -ratio 2:2 -diode 0 \
    -name dis_source_decap]

# ---- placement ---------------------------------------------------------

ophlay::block_begin $core
set m [ophlay::block_place $mirror mirror 0 0]
set cascode_y [expr {[lindex [ophlay::cell_box $mirror] 3] + 0.95 \
    - [lindex [ophlay::cell_box $cascode] 1]}]
set c [ophlay::block_place $cascode cascode 0 $cascode_y]
set decap_y [expr {$cascode_y + [lindex [ophlay::cell_box $cascode] 3] + 0.95 \
    - [lindex [ophlay::cell_box $decap] 1]}]
set d [ophlay::block_place $decap decap 0 $decap_y]

proc at {pins name} {
    return [lrange [dict get $pins $name] 1 2]
}

# ---- switches ----------------------------------------------------------
# The NMOS switch joins the cascode to OUT while DIS is high, and the
# PMOS switch holds the cascode on VDD while it is low, so the source
# never stops conducting.
set switch_x 36.0
set nmos_y   6.0
set nmos  [ophlay::unit_geometry 1 0.45]
set pmos  [ophlay::unit_geometry 1 0.4]
set d_low     [expr {$nmos_y - 1.425}]
set out_y     [expr {$d_low - 0.6}]
set dis_y     [expr {$nmos_y + 1.425}]
set pmos_y    [expr {$dis_y + 1.425}]
set d_high    [expr {$pmos_y + 1.425}]
set vdd_y     [expr {$d_high + 0.6}]
set strip_low [expr {$vdd_y + 0.8}]

ophlay::block_unit sg13_hv_nmos 1 0.45 switch_n $switch_x $nmos_y
ophlay::unit_stub $nmos $switch_x $nmos_y 1 -1 $d_low
ophlay::unit_stub $nmos $switch_x $nmos_y 1 1 $out_y
set top [ophlay::gate_pad $nmos $switch_x $nmos_y 1]
ophlay::wire m2 $switch_x $top $switch_x $dis_y 0.2
ophlay::via via2 $switch_x $dis_y

ophlay::block_unit sg13_hv_pmos 1 0.4 switch_p $switch_x $pmos_y v
ophlay::unit_stub $pmos $switch_x $pmos_y -1 -1 $d_high
ophlay::unit_stub $pmos $switch_x $pmos_y -1 1 $vdd_y
set bottom [ophlay::gate_pad $pmos $switch_x $pmos_y -1]
ophlay::wire m2 $switch_x $bottom $switch_x $dis_y 0.2

# n-well of the PMOS switch and its tie to VDD
ophlay::block_tie ntap VDD [expr {$switch_x - 1.5}] $strip_low \
    [expr {$switch_x + 1.5}] [expr {$strip_low + 0.36}]
ophlay::rect nwell [expr {$switch_x - 2.12}] [expr {$pmos_y - 1.05}] \
    [expr {$switch_x + 2.12}] [expr {$strip_low + 0.98}]
ophlay::via_stack m1 m3 $switch_x [expr {$strip_low + 0.18}]
ophlay::wire m3 $switch_x $vdd_y $switch_x [expr {$strip_low + 0.18}]

# ---- buses -------------------------------------------------------------
# One Metal4 bus a net right of the parts, fed by a Metal3 line from each
# pin. The gate strips of the cascode and the decoupling devices are
# carried to the bus along their whole length.
set right 42.0
set ports_x 46.0
set bus [dict create VSS $right IB [expr {$right + 0.8}] C [expr {$right + 1.6}] \
    D [expr {$right + 2.4}]]
set n_stub [expr {[dict get $nmos stub_in] + 0.1}]
set p_stub [expr {[dict get $pmos stub_in] + 0.1}]
set taps [dict create \
    VSS [list [at $m S] [at $d S] [at $d D1] [at $d D2]] \
    IB  [list [at $m D1] [at $c G] [at $d G]] \
    C   [list [at $m D2] [at $c S]] \
    D   [list [at $c D1] [at $c D2] \
              [list [expr {$switch_x - $n_stub}] $d_low] \
              [list [expr {$switch_x - $p_stub}] $d_high]]]

# VSS reaches the bottom edge on Metal1, where the ring joins it.
set edge_y [expr {[lindex [ophlay::cell_box $mirror] 1] - 0.4}]
ophlay::via_stack m1 m4 [dict get $bus VSS] $edge_y
set spans [ophlay::bus_route $taps $bus [dict create VSS $edge_y]]

# ---- ports -------------------------------------------------------------

ophlay::wire m3 [expr {$switch_x + $n_stub}] $out_y $ports_x $out_y
ophlay::wire m3 $switch_x $dis_y $ports_x $dis_y
ophlay::wire m3 [expr {$switch_x - 0.15}] $vdd_y $ports_x $vdd_y
set ib_top [lindex [dict get $spans IB] 1]
set pins [list \
    [list IB  m4 [dict get $bus IB] $ib_top] \
    [list OUT m3 [expr {$ports_x - 0.05}] $out_y] \
    [list DIS m3 [expr {$ports_x - 0.05}] $dis_y] \
    [list VDD m3 [expr {$ports_x - 0.05}] $vdd_y] \
    [list VSS m1 [dict get $bus VSS] $edge_y]]

# ---- netlist -----------------------------------------------------------

foreach line {
    "XM1 IB IB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XM2 C IB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=2"
    "XMDUMMY1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=4"
    "XM3 D IB C VSS sg13_hv_nmos w=10u l=2u ng=1 m=8"
    "XMDUMMY2 C C C VSS sg13_hv_nmos w=10u l=2u ng=1 m=2"
    "XM4 OUT DIS D VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
    "XM5 D DIS VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1"
    "XM6 VSS IB VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=4"
} {
    ophlay::block_device $line
}
ophlay::block_end {IB OUT DIS VDD VSS} $pins "cells/dis_source.tcl"

# ---- ring --------------------------------------------------------------

ophlay::ring -type psub -around $core -net VSS -name dis_source
