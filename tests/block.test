# ----------------------------------------------------------------------
# block.test   Placed cells, wires and rings that join a net
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ophlay]
package require ophlay

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ---- helpers -------------------------------------------------------------

# A block of one bare NMOS mirror with its S pin carried to Metal1 at
# the given point.
proc mirror_block {name x y} {
    set mirror [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:1 -name ${name}_part]
    ophlay::block_begin $name
    set pins [ophlay::block_place $mirror part 0 0]
    lassign [dict get $pins S] layer pin_x pin_y
    ophlay::wire m3 $pin_x $pin_y $x $pin_y
    ophlay::wire m3 $x $pin_y $x $y
    ophlay::via_stack m1 m3 $x $y
    ophlay::block_device "XM1 D1 D1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=2"
    ophlay::block_device "XM2 D2 D1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=2"
    return [ophlay::block_end {D1 D2 VSS} [list \
        [concat D1 [dict get $pins D1]] [concat D2 [dict get $pins D2]] \
        [list VSS m1 $x $y]] "mirror_block $name"]
}

# ---- wires -------------------------------------------------------------

test wire-bent {a wire that is not straight} -body {
    list [catch {ophlay::wire m1 0 0 1 1} message] [string match "ophlay: *" $message]
} -result {1 1}

test via-stack-same {a via stack on one metal} -body {
    list [catch {ophlay::via_stack m2 m2 0 0} message] [string match "ophlay: *" $message]
} -result {1 1}

test block-place-foreign {a cell that ophlay did not build} -setup {
    set dir [scratch]
    ophlay::block_begin foreign_block
} -body {
    list [catch {ophlay::block_place nokit_cell part 0 0} message] \
        [string match "ophlay: *" $message]
} -result {1 1}

# ---- rings that join a net ---------------------------------------------

test ring-net-joined {a ring joins the port of its name on the edge} -setup {
    set dir [scratch]
    set cell [mirror_block joined 8.0 -4.2]
} -body {
    set ring [ophlay::ring -type psub -around $cell -net VSS -name joined_ring]
    list [subckt_ports [file join $dir spice $ring.spice]] \
        [mag_ports [file join $dir mag $ring.mag]]
} -result {{D1 D2 VSS} {D1 D2 VSS}}

test ring-net-inside {a port of the ring's name away from the edge} -setup {
    set dir [scratch]
    set cell [mirror_block inside 3.0 -1.0]
} -body {
    refused -net [list ophlay::ring -type psub -around $cell -net VSS] $dir
} -result $ok

test ring-net-name {a ring net that is no name} -body {
    refused -net {ophlay::ring -type psub -around nokit_cell -net 9v}
} -result $ok

test ring-net-default {without -net the ring adds port B} -setup {
    set dir [scratch]
    set cell [ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2]
} -body {
    set ring [ophlay::ring -type psub -around $cell]
    subckt_ports [file join $dir spice $ring.spice]
} -result {D1 D2 S B}


# ---- units in rows -------------------------------------------------------

test unit-rows-type {a device of a type that ophlay does not draw} -setup {
    set dir [scratch]
    ophlay::block_begin rows_bad
} -body {
    list [catch {ophlay::unit_rows {{M1 nokit 1 0.5 D G S}} 0 0} message] \
        [string match "ophlay: *" $message]
} -result {1 1}

test unit-rows-lines {an inverter of two units: a tap for each net, two for the output} -setup {
    set dir [scratch]
    ophlay::block_begin rows_pair
} -body {
    set rows [ophlay::unit_rows {
        {MN nmos 1 0.5 OUT IN VSS} {MP pmos 2 0.5 OUT IN VDD}
    } 0 0]
    list [lsort [dict keys [dict get $rows taps]]] [llength [dict get $rows lines]] \
        [llength [dict get $rows taps OUT]]
} -result {{IN OUT VDD VSS} 2 2}

test unit-rows-local {a net that no other part meets stays inside the rows} -setup {
    set dir [scratch]
    ophlay::block_begin rows_chain
} -body {
    set rows [ophlay::unit_rows {
        {MN1 nmos 1 0.45 MID IN VSS} {MP1 pmos 1 0.4 MID IN VDD}
        {MN2 nmos 1 0.45 OUT MID VSS} {MP2 pmos 1 0.4 OUT MID VDD}
    } 0 0 -external {IN OUT}]
    lsort [dict keys [dict get $rows taps]]
} -result {IN OUT VDD VSS}

test unit-rows-option {an option that unit rows does not know} -setup {
    set dir [scratch]
    ophlay::block_begin rows_option
} -body {
    list [catch {ophlay::unit_rows {{MN nmos 1 0.5 OUT IN VSS}} 0 0 -nokit 1} message] \
        [string match "ophlay: *" $message]
} -result {1 1}

# ---- GDS time stamps ---------------------------------------------------

# A record longer than the file, and a file cut before its end of library
foreach {name bytes} {long {0 40 5 0} cut {0 28 1 2}} {
    test gds-times-$name "a GDS stream that is $name is refused" -setup {
        set dir [scratch]
        set path [file join $dir $name.gds]
        set channel [open $path wb]
        puts -nonewline $channel [binary format c* $bytes]
        close $channel
    } -body {
        list [catch {ophlay::gds_fix_times $path} message] [string match "ophlay: *" $message]
    } -result {1 1}
}

unset -nocomplain ::env(OPHLAY_BUILD)
