# ----------------------------------------------------------------------
# cint.tcl   Integration capacitor at the sized value
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set params [ophlay::read_params [file join $root benches params.spice]]
foreach name {cint_units cint_w cint_l} {
    if {![dict exists $params $name]} {
        error "ophlay: cint: benches/params.spice has no $name"
    }
}
set units [dict get $params cint_units]
set w [dict get $params cint_w]
set l [dict get $params cint_l]

# One group needs no edge dummies, since no ratio rests on it.
set bank [ophlay::capbank -dev cap_cmim -w $w -l $l -units $units -name cint_bank]

ophlay::block_begin cint
set pins [ophlay::block_place $bank bank 0 0]
ophlay::block_device "XC1 TOP BOT cap_cmim w=${w}u l=${l}u m=$units"
ophlay::block_end {TOP BOT} [list [concat TOP [dict get $pins T1]] \
    [concat BOT [dict get $pins C]]] "cells/cint.tcl"
