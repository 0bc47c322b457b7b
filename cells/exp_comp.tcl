# ----------------------------------------------------------------------
# exp_comp.tcl   Exponent comparator: strobed latch, stop and SR latch
# ----------------------------------------------------------------------

set core exp_comp_core
set root [file dirname [file dirname [file normalize [info script]]]]

# ---- parts -------------------------------------------------------------

set pair [ophlay::pair -dev sg13_hv_nmos -w 8 -l 1 -pattern ABBAABBA -dummies 1 \
    -name exp_comp_pair]

# Single units in three sets of rows of about one width: the latch with
# its output inverters; the strobe gate and the delay chain; the stop gate
# and the SR latch. Each gate's units stand in neighbouring columns so
# that its nets stay short.
# name, type, W, L, drain, gate, source
# The latch's columns are a mirror image about the tail device MT, and
# its lines are ordered so that ON and OP, P and Q, and DEC and DECQ have
# neighbours of the same kind: wiring of one side against the other
# would be an offset.
set latch_units {
    MO1  pmos 1 0.4  DEC   ON    VDD
    MO2  nmos 1 0.45 DEC   ON    VSS
    M9   pmos 1 0.4  P     CLKG  VDD
    M7   pmos 1 0.4  ON    CLKG  VDD
    M3   nmos 2 1    ON    OP    P
    M5   pmos 2 1    ON    OP    VDD
    MT   nmos 4 0.45 TS    CLKG  VSS
    M6   pmos 2 1    OP    ON    VDD
    M4   nmos 2 1    OP    ON    Q
    M8   pmos 1 0.4  OP    CLKG  VDD
    M10  pmos 1 0.4  Q     CLKG  VDD
    MO4  nmos 1 0.45 DECQ  OP    VSS
    MO3  pmos 1 0.4  DECQ  OP    VDD
}
set latch_order {
    n {VSS DEC P ON TS OP Q DECQ}
    g {ON CLKG OP}
    p {DEC P ON OP Q DECQ}
}
set strobe_units {
    MC2  nmos 1 0.45 CLKB  CLK_EXP   VSS
    MC1  pmos 1 0.4  CLKB  CLK_EXP   VDD
    MG1  pmos 2 0.4  G1    CLKB      VDD
    MG2  pmos 2 0.4  CLKG  INTB      G1
    MG3  nmos 1 0.45 CLKG  CLKB      VSS
    MG4  nmos 1 0.45 CLKG  INTB      VSS
    MD2  nmos 1 1.7  D1    CLKG      VSS
    MD1  pmos 1 1.7  D1    CLKG      VDD
    MD4  nmos 1 1.7  D2    D1        VSS
    MD3  pmos 1 1.7  D2    D1        VDD
    MD6  nmos 1 1.7  D3    D2        VSS
    MD5  pmos 1 1.7  D3    D2        VDD
    MD8  nmos 1 1.7  D4    D3        VSS
    MD7  pmos 1 1.7  D4    D3        VDD
    MD10 nmos 1 0.45 CLKDB D4        VSS
    MD9  pmos 1 0.4  CLKDB D4        VDD
}
set stop_units {
    MO6  nmos 1 0.45 DECB  DEC       VSS
    MO5  pmos 1 0.4  DECB  DEC       VDD
    MS1  pmos 2 0.4  S1    DECB      VDD
    MS2  pmos 2 0.4  STOP  CLKDB     S1
    MS3  nmos 1 0.45 STOP  DECB      VSS
    MS4  nmos 1 0.45 STOP  CLKDB     VSS
    ML1  pmos 2 0.4  L1    STOP      VDD
    ML2  pmos 2 0.4  L2    RESET     L1
    ML3  pmos 2 0.4  INT   INTB      L2
    ML4  nmos 1 0.45 INT   STOP      VSS
    ML5  nmos 1 0.45 INT   RESET     VSS
    ML6  nmos 1 0.45 INT   INTB      VSS
    ML7  pmos 2 0.4  L3    BEGIN_EXP VDD
    ML8  pmos 2 0.4  INTB  INT       L3
    ML9  nmos 1 0.45 INTB  BEGIN_EXP VSS
    ML10 nmos 1 0.45 INTB  INT       VSS
}
# VMID decoupling of the integration capacitor's own units and count. The
# input pair draws the same gate charge from VINT and VMID at the strobe,
# and equal capacitance on both inputs keeps their difference, at every
# MIM corner, whatever feeds VMID.
set params [ophlay::read_params [file join $root benches params.spice]]
foreach name {cint_units cint_w cint_l} {
    if {![dict exists $params $name]} {
        error "ophlay: exp_comp: benches/params.spice has no $name"
    }
}
set bank [ophlay::capbank -dev cap_cmim -w [dict get $params cint_w] \
    -l [dict get $params cint_l] -units [dict get $params cint_units] -name exp_comp_bank]

proc device_list {units} {
    set devices {}
    foreach {name type w l drain gate source} $units {
        lappend devices [list $name $type $w $l $drain $gate $source]
    }
    return $devices
}

# ---- placement ---------------------------------------------------------
# The input pair at the bottom, the latch's rows above it and the rows of
# the strobe and stop logic at the top, each set of rows with its own
# n-well and ties.

ophlay::block_begin $core
lassign [ophlay::cell_box $pair] x0 y0 x1 y1
set pair_pins [ophlay::block_place $pair pair 0 0]
set top $y1
set right $x1
set lines {}
set taps {}
# Nets of one set of rows alone stay inside it.
set latch_external {P Q TS CLKG DEC}
set latch_full {P Q ON OP TS DEC DECQ}
set strobe_external {CLKG CLK_EXP INTB CLKDB}
set strobe_full {}
set stop_external {DEC CLKDB INTB RESET BEGIN_EXP INT}
set stop_full {}
foreach {name units order} [list latch $latch_units $latch_order strobe $strobe_units {} \
        stop $stop_units {}] {
    set rows [ophlay::unit_rows [device_list $units] 1.0 [expr {$top + 1.5}] -prefix $name \
        -order $order -external [set ${name}_external] -full [set ${name}_full]]
    lassign [dict get $rows box] rows_x0 rows_y0 rows_x1 rows_y1
    set top $rows_y1
    dict set row_top $name $rows_y1
    set right [expr {max($right, $rows_x1)}]
    lappend lines {*}[dict get $rows lines]
    dict for {net points} [dict get $rows taps] {
        foreach point $points {
            dict lappend taps $net $point
        }
    }
}

proc at {pins name} {
    return [lrange [dict get $pins $name] 1 2]
}

# ---- decoupling --------------------------------------------------------
# The bank lies over the devices and wiring, which end on Metal4, its top
# edge on the top of the rows and its left edge on the pair's.

lassign [ophlay::cell_box $bank] b_x0 b_y0 b_x1 b_y1
set bank_x [expr {$x0 - $b_x0}]
set bank_y [expr {$top - $b_y1}]
set bank_pins [ophlay::block_place $bank bank $bank_x $bank_y]
set bank_right [expr {$bank_x + $b_x1}]

# ---- buses -------------------------------------------------------------
# One Metal4 bus a net right of everything, fed by Metal3 from each pin
# and from the right end of each line of the units.

lassign [at $pair_pins B] body_x body_y
ophlay::via_stack m1 m3 $body_x $body_y
foreach {net pin} {P DA Q DB VINT GA VMID GB TS S} {
    dict lappend taps $net [at $pair_pins $pin]
}
# The pair's second source track, below DB, leaves it too, so that the
# lines of DA and DB to their buses have a TS line beside each.
lassign [at $pair_pins S] source_x source_y
dict lappend taps TS [list $source_x [expr {$source_y - 1.8}]]
dict lappend taps VSS [list $body_x $body_y]

# The buses of the latch come first, in mirror image about TS between
# two static buses, and the lines of their nets run the full width of the
# latch's rows, so that the two sides carry the same wiring.
set ports {VINT VMID INT CLK_EXP BEGIN_EXP RESET VDD VSS}
set bus_x [expr {$right + 2.5}]
set bus {}
set first {VSS DEC P ON TS OP Q DECQ VDD}
foreach net [concat $first [lsort [dict keys $taps]]] {
    if {[dict exists $bus $net]} {
        continue
    }
    if {[llength [dict get $taps $net]] > 1 || $net in $ports} {
        dict set bus $net $bus_x
        set bus_x [expr {$bus_x + 0.8}]
    } else {
        dict unset taps $net
    }
}
set ports_x [expr {$bus_x + 0.6}]

# VSS reaches the bottom edge on Metal1, where the ring joins it, and
# the bank's Metal5 sheet through one Via4 cut above its bottom edge.
set edge_y [expr {$y0 - 0.4}]
ophlay::via_stack m1 m4 [dict get $bus VSS] $edge_y
set sheet_y [expr {$bank_y + $b_y0 + 1.5}]
ophlay::via via4 [dict get $bus VSS] $sheet_y
ophlay::rect m4 [expr {[dict get $bus VSS] - 0.19}] [expr {$sheet_y - 0.19}] \
    [expr {[dict get $bus VSS] + 0.19}] [expr {$sheet_y + 0.19}]
set spans [ophlay::bus_route $taps $bus [dict create VSS [list $edge_y $sheet_y]]]

# Every Metal3 line of the latch's nets runs on past its bus to the last
# of them, so that lines of the two sides run beside each other for the
# same length, whichever bus is nearer.
set end_x [dict get $bus DECQ]
foreach net {DEC P ON TS OP Q DECQ} {
    foreach point [dict get $taps $net] {
        lassign $point tap_x tap_y
        if {$tap_y < [dict get $row_top latch]} {
            ophlay::wire m3 [dict get $bus $net] $tap_y $end_x $tap_y
        }
    }
}

# ---- ports -------------------------------------------------------------

# The top plates leave the bank on TopMetal1 past its right edge and come
# down to the VMID port line there.
set strap_x [expr {$bank_right + 4.0}]
lassign [dict get $bank_pins T1] layer t1_x t1_y
set array [dict get [json::json2dict [ophlay::read_manifest $bank]] array]
set last_x [expr {$t1_x + ([dict get $array columns] - 1) * [dict get $array pitch_x]}]
set vmid_y [lindex [dict get $spans VMID] 1]
ophlay::wire m6 $last_x $t1_y $strap_x $t1_y 1.64
ophlay::wire m6 $strap_x $t1_y $strap_x $vmid_y 1.64
ophlay::top_via $strap_x $vmid_y

set pins {}
foreach net [lrange $ports 0 end-1] {
    set y [lindex [dict get $spans $net] 1]
    set end_x $ports_x
    if {$net eq "VMID"} {
        set end_x $strap_x
    }
    ophlay::wire m3 [dict get $bus $net] $y $end_x $y
    lappend pins [list $net m3 [expr {$ports_x - 0.05}] $y]
}
lappend pins [list VSS m1 [dict get $bus VSS] $edge_y]

# ---- netlist -----------------------------------------------------------

set decoupling "XCV VMID VSS cap_cmim w=[dict get $params cint_w]u\
    l=[dict get $params cint_l]u m=[dict get $params cint_units]"
foreach line [list \
    "XM1 P VINT TS VSS sg13_hv_nmos w=8u l=1u ng=1 m=4" \
    "XM2 Q VMID TS VSS sg13_hv_nmos w=8u l=1u ng=1 m=4" \
    "XMD TS TS TS VSS sg13_hv_nmos w=8u l=1u ng=1 m=2" \
    $decoupling] {
    ophlay::block_device $line
}
foreach line $lines {
    ophlay::block_device $line
}
ophlay::block_end $ports $pins "cells/exp_comp.tcl"

# ---- ring --------------------------------------------------------------

ophlay::ring -type psub -around $core -net VSS -name exp_comp
