# ----------------------------------------------------------------------
# ophlay.tcl   Package core: options, devices and cell output
# ----------------------------------------------------------------------

package require json
package require json::write

namespace eval ophlay {
    variable version 0.1

    # ---- kit devices ---------------------------------------------------
    # Sizes in um. The lower MOS width is the model's range, above the
    # generator's 0.15 um. The MIM side and area limits are the kit's
    # MIM.a, MIM.f and MIM.g rules, its longest side the PCell's 1 mm.
    variable devices {
        sg13_hv_nmos {kind n lmin 0.45 lmax 10   wmin 0.30 wmax 10}
        sg13_hv_pmos {kind p lmin 0.40 lmax 10   wmin 0.30 wmax 10}
        cap_cmim     {kind c lmin 1.14 lmax 1000 wmin 1.14 wmax 1000 amin 1.3 amax 5625}
    }
    variable kind_names {n {NMOS device} p {PMOS device} c {MIM capacitor}}

    variable grid 0.005
    variable seed 1
}

json::write indented 1
json::write aligned 1

# ---- build folders -----------------------------------------------------

proc ophlay::build_dir {} {
    if {[info exists ::env(OPHLAY_BUILD)] && $::env(OPHLAY_BUILD) ne ""} {
        return $::env(OPHLAY_BUILD)
    }
    return build
}

proc ophlay::path {kind cell} {
    set ext [dict get {mag mag gds gds spice spice manifest json} $kind]
    return [file join [ophlay::build_dir] $kind $cell.$ext]
}

# ---- options -----------------------------------------------------------

# A flag such as -centroid takes no value and reads 1 when given.
proc ophlay::options {call argv defaults {flags {}}} {
    set opts $defaults
    foreach flag $flags {
        dict set opts $flag 0
    }
    set known [concat [dict keys $defaults] $flags]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set key [lindex $argv $index]
        if {$key in $flags} {
            dict set opts $key 1
            continue
        }
        if {![dict exists $defaults $key]} {
            error "ophlay: $call: unknown option $key (known: [join $known {, }])"
        }
        if {$index == [llength $argv] - 1} {
            error "ophlay: $call: option $key has no value"
        }
        dict set opts $key [lindex $argv [incr index]]
    }
    return $opts
}

proc ophlay::required {call opts keys} {
    foreach key $keys {
        if {[dict get $opts $key] eq ""} {
            error "ophlay: $call: option $key is required"
        }
    }
}

proc ophlay::device {call option name {kinds {n p}}} {
    variable devices
    variable kind_names
    set drawn {}
    dict for {device info} $devices {
        if {[dict get $info kind] in $kinds} {
            lappend drawn $device
        }
    }
    if {![dict exists $devices $name]} {
        error "ophlay: $call: $option $name is not a device that ophlay draws\
            ($call draws [join $drawn {, }])"
    }
    set info [dict get $devices $name]
    if {[dict get $info kind] ni $kinds} {
        error "ophlay: $call: $option $name is a [dict get $kind_names [dict get $info kind]],\
            which $call does not draw ($call draws [join $drawn {, }])"
    }
    return $info
}

# A size must be a number on the 5 nm grid inside the model's range.
proc ophlay::size {call option value low high} {
    variable grid
    if {![string is double -strict $value]} {
        error "ophlay: $call: $option $value is not a number"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "ophlay: $call: $option $value is not on the 5 nm grid"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "ophlay: $call: $option $value is outside $low to $high um"
    }
    return [expr {double($value)}]
}

proc ophlay::integer {call option value low high} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        error "ophlay: $call: $option $value is not a whole number from $low to $high"
    }
    return [expr {int($value)}]
}

proc ophlay::choice {call option value choices} {
    if {$value ni $choices} {
        error "ophlay: $call: $option $value is not one of [join $choices {, }]"
    }
    return $value
}

# A ring must tie what it surrounds: psub round NMOS, ntap round PMOS.
proc ophlay::ring_option {call value kind noun} {
    set ring [ophlay::choice $call -ring $value {psub ntap none}]
    if {$ring eq "ntap" && $kind eq "n"} {
        error "ophlay: $call: -ring ntap does not fit an NMOS $noun, use psub"
    }
    if {$ring eq "psub" && $kind eq "p"} {
        error "ophlay: $call: -ring psub leaves the n-well of a PMOS $noun\
            untied, use ntap"
    }
    return $ring
}

proc ophlay::cellname_ok {call option value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,63}$} $value]} {
        error "ophlay: $call: $option $value is not a valid cell name"
    }
    return $value
}

# ---- parameters --------------------------------------------------------

# The .param lines of a SPICE parameter file, as a dict of name to value.
# Values stay as written, SPICE suffixes included.
proc ophlay::read_params {path} {
    if {![file readable $path]} {
        error "ophlay: parameter file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set params {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set params $name $value
        } elseif {[regexp -nocase {^\s*\.param} $line]} {
            error "ophlay: parameter file $path has a line it cannot read: $line"
        }
    }
    return $params
}

# ---- names -------------------------------------------------------------

# 0.5 becomes 0p5, so that names stay plain identifiers.
proc ophlay::tag {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [string map {. p} $text]
}

# ---- cells in Magic ----------------------------------------------------

proc ophlay::loaded {cell} {
    return [expr {$cell in [cellname list allcells]}]
}

# A cell drawn again starts empty. Its parents from an earlier call go
# first, since Magic keeps a cell that is still in use.
proc ophlay::fresh_cell {cell} {
    ophlay::forget $cell
    cellname create $cell
    load $cell -silent
    box 0 0 0 0
}

proc ophlay::forget {cell} {
    if {![ophlay::loaded $cell]} {
        return
    }
    foreach parent [cellname list parents $cell] {
        if {$parent ne $cell} {
            ophlay::forget $parent
        }
    }
    load [lindex [lsearch -all -inline -not [cellname list allcells] $cell] 0] -silent
    cellname delete $cell -noprompt
}

# The kit's generator names its cell from a hash of the parameters, so
# the same unit is shared by every cell that asks for it. A unit already
# in memory is reused rather than drawn twice.
# Units are drawn without the generator's D, G and S labels, because
# KLayout joins them to the names of the parent's nets and its LVS deck
# then finds no port of the parent's own name.
proc ophlay::unit_device {dev w l} {
    variable seed
    set params [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 doports 0]
    set merged [magic::gencell_defaults $dev sg13g2 $params]
    set cell ${dev}_[magic::get_gencell_hash $merged]
    if {[ophlay::loaded $cell]} {
        return $cell
    }

    # Fixed before the generator runs, because generated names may draw on
    # it and a rebuild must give the same files.
    random seed $seed
    set made [magic::gencell_makecell sg13g2::$dev {*}$params]
    if {$made ne $cell} {
        error "ophlay: internal: unit $made differs from the expected $cell"
    }
    return $cell
}

proc ophlay::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ophlay::rect {layer x0 y0 x1 y1} {
    box [ophlay::snap [expr {min($x0, $x1)}]] [ophlay::snap [expr {min($y0, $y1)}]] \
        [ophlay::snap [expr {max($x0, $x1)}]] [ophlay::snap [expr {max($y0, $y1)}]]
    paint $layer
}

# Magic's via area is the cut plus 5 nm, so a 0.2 um square gives one
# 0.19 um cut. The caller's metals supply the rest of the enclosure.
proc ophlay::via {layer x y} {
    ophlay::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ophlay::place {sub instance x y {orient 0}} {
    box 0 0 0 0
    getcell $sub child 0 0 parent [ophlay::snap $x] [ophlay::snap $y] $orient
    identify $instance
}

proc ophlay::pin {name index layer x y} {
    box [ophlay::snap $x] [ophlay::snap $y] [ophlay::snap $x] [ophlay::snap $y]
    label $name c $layer
    port make $index
}

# Ports are numbered in the order given, which is that of the .subckt line.
proc ophlay::pins {pins} {
    set index 0
    foreach pin $pins {
        lassign $pin name layer x y
        incr index
        ophlay::pin $name $index $layer $x $y
    }
}

proc ophlay::json_pins {pins} {
    set items {}
    foreach pin $pins {
        lassign $pin name layer x y
        lappend items [json::write object name [json::write string $name] \
            layer [json::write string $layer] x [format %.3f $x] y [format %.3f $y]]
    }
    return [json::write array {*}$items]
}

proc ophlay::read_manifest {cell} {
    set channel [open [ophlay::path manifest $cell]]
    set text [read $channel]
    close $channel
    return $text
}

# ---- output ------------------------------------------------------------

proc ophlay::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Every file is written at the end of a call, after all checks passed.
# Timestamps are fixed so that a rebuild gives identical .mag files.
proc ophlay::save_cell {cell subcells} {
    set folder [file dirname [ophlay::path mag $cell]]
    file mkdir $folder
    file mkdir [file dirname [ophlay::path gds $cell]]
    set gds [file normalize [ophlay::path gds $cell]]

    # Saved from inside the folder, so that the .mag files name their
    # subcells without a path and can be moved together.
    set here [pwd]
    cd $folder
    try {
        foreach sub [lsort -unique $subcells] {
            load $sub -silent
            cellname timestamp $sub 1
            save $sub
        }
        load $cell -silent
        cellname timestamp $cell 1
        save $cell
        gds datestamp 1
        gds write $gds
    } finally {
        cd $here
    }
    ophlay::gds_fix_times $gds
}

# Magic's datestamp option fixes only the creation time of the library
# and of each structure, and stamps the modification time with the time
# of writing. The modification time is set to the creation time, so
# that the same call gives the same GDS.
proc ophlay::gds_fix_times {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set position 0
    set size [string length $data]
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length < 4 || $position + $length > $size} {
            error "ophlay: internal: $path is not a GDS stream at byte $position"
        }
        # BGNLIB and BGNSTR hold two times of six 16-bit fields
        if {($type == 0x01 || $type == 0x05) && $length == 28} {
            set first [string range $data [expr {$position + 4}] [expr {$position + 15}]]
            set data [string replace $data [expr {$position + 16}] [expr {$position + 27}] $first]
        }
        if {$type == 0x04} {
            set ended 1
            break
        }
        incr position $length
    }
    if {!$ended} {
        error "ophlay: internal: $path is not a GDS stream, it has no end of library"
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc ophlay::netlist {cell ports lines} {
    set text "* $cell\n.subckt $cell [join $ports]\n"
    foreach line $lines {
        append text $line\n
    }
    append text ".ends $cell\n"
    return $text
}

proc ophlay::json_value {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    return [json::write string $value]
}

proc ophlay::json_list {values {kind string}} {
    set items {}
    foreach value $values {
        if {$kind eq "string"} {
            lappend items [json::write string $value]
        } else {
            lappend items $value
        }
    }
    return [json::write array {*}$items]
}

proc ophlay::json_box {box} {
    set items {}
    foreach value $box {
        lappend items [format %.3f $value]
    }
    return [json::write array {*}$items]
}

# The fields that open every manifest, in their fixed order.
proc ophlay::manifest_head {cell primitive text opts dev ports pins} {
    return [list \
        cell      [json::write string $cell] \
        primitive [json::write string $primitive] \
        call      [json::write string $text] \
        options   [ophlay::json_options $opts] \
        device    [json::write string $dev] \
        ports     [ophlay::json_list $ports] \
        pins      [ophlay::json_pins $pins] \
        gds       [json::write string [ophlay::path gds $cell]] \
        rings     [json::write array]]
}

# How many gates and MIM capacitors a cell draws at its own level, which
# the layout check holds against the drawn layout.
proc ophlay::json_devices {gates capacitors} {
    return [json::write object gates $gates capacitors $capacitors]
}

# One string a row, each unit named by the letter of its branch or group.
proc ophlay::json_rows {rows} {
    set letters {A B C D E F G H}
    set items {}
    foreach row $rows {
        set names {}
        foreach slot $row {
            lappend names [lindex $letters $slot]
        }
        lappend items [json::write string [join $names {}]]
    }
    return [json::write array {*}$items]
}

proc ophlay::manifest {cell fields} {
    return "[json::write object {*}$fields]\n"
}
