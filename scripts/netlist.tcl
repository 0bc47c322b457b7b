# ----------------------------------------------------------------------
# netlist.tcl   xschem netlists of the cells and benches
# ----------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $root xschem xschemrc]
set build  build
set failed 0

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A rejected netlist is deleted so that no later step simulates it.
proc reject {netlist reason} {
    file delete $netlist
    return -level 2 -code error $reason
}

# ---- schematic properties ----------------------------------------------
# A bench names its device under test as dut=CELL in the K block of its
# schematic, which xschem keeps out of the SPICE netlist.

proc k_block {text} {
    if {![regexp -line {^K \{} $text]} {
        return -code error "no K block"
    }
    set start [expr {[string first "\nK \{" "\n$text"] + 2}]
    set depth 0
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\"} {
            incr index
        } elseif {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text [expr {$start + 1}] [expr {$index - 1}]]
            }
        }
    }
    return -code error "the K block is not closed"
}

proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 .*\{.*\mname=([^\s\}]+)} $line -> pin]} {
            lappend pins $pin
        }
    }
    return $pins
}

# ---- netlist contents --------------------------------------------------

proc element_lines {text} {
    set elements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ni {* . +}} {
            lappend elements $line
        }
    }
    return $elements
}

# Instances outside every .subckt, each as its last word that is not a
# parameter, which for an x line is the subcircuit's name.
proc top_instances {text} {
    set names {}
    set depth 0
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr depth
        } elseif {$first eq ".ends"} {
            incr depth -1
        } elseif {$depth == 0 && [string index $first 0] eq "x"} {
            set plain [lsearch -all -inline -not -regexp $words {=}]
            lappend names [string tolower [lindex $plain end]]
        }
    }
    return $names
}

# ---- one schematic -----------------------------------------------------

proc netlist_one {schematic} {
    global root rcfile build

    if {![file isfile $schematic]} {
        return -code error "schematic missing"
    }
    set name [file rootname [file tail $schematic]]
    set bench [expr {[file tail [file dirname [file normalize $schematic]]] eq "benches"}]
    set text [read_text $schematic]
    if {![regexp {^v \{xschem } $text]} {
        return -code error "not an xschem schematic"
    }

    # A schematic in a folder named benches is a bench, any other a cell.
    if {$bench} {
        set folder [file join $build benches]
        set options [list --tcl {set undo_type memory}]
        if {[catch {k_block $text} properties]} {
            return -code error "$properties, so no dut=CELL"
        }
        if {![regexp {(?:^|\s)dut=(\S+)} $properties -> dut]} {
            return -code error "no dut=CELL in the K block"
        }
    } else {
        set folder [file join $build xschem]
        set options [list --tcl {set undo_type memory; set lvs_netlist 1; set top_is_subckt 1}]
        set symbol [file rootname $schematic].sym
        # Without a symbol beside it xschem orders the ports as the pins lie
        # in the schematic, so a cell needs its symbol.
        if {![file isfile $symbol]} {
            return -code error "no symbol [file tail $symbol] beside it"
        }
        set pins [symbol_pins $symbol]
        if {$pins eq {}} {
            return -code error "symbol [file tail $symbol] has no pins"
        }
    }

    # xschem run
    # Some runs exit 1 with no netlist where HOME has no .xschem folder, and
    # some started in the same second exit 1 unless undo is kept in memory.
    # Every run therefore gets a HOME of its own under the build folder.
    set home [file join $build xschem_home]
    file mkdir $folder [file join $home .xschem]
    set netlist [file join $folder $name.spice]
    set log [file join $folder $name.log]
    file delete -force $netlist
    set status [catch {
        exec env HOME=[file normalize $home] PDK=ihp-sg13g2 timeout 120 \
            xschem -n -s -q -x -r --rcfile $rcfile {*}$options \
            -o [file normalize $folder] -N $name.spice [file normalize $schematic] \
            < /dev/null 2>@1
    } output run]
    write_text $log $output
    # xschem exits 0 on a missing symbol and writes the instance as a comment.
    foreach line [split $output \n] {
        if {[regexp {Symbol not found: (\S+)} $line -> symbol]} {
            reject $netlist "symbol $symbol not found, see $log"
        }
    }
    if {[file isfile $netlist] && [regexp -line {^.*IS MISSING.*$} [read_text $netlist] missing]} {
        reject $netlist "netlist holds '[string trim $missing]'"
    }
    if {$status} {
        reject $netlist "xschem exited with [lindex [dict get $run -errorcode] end], see $log"
    }

    # netlist checks
    if {![file isfile $netlist]} {
        return -code error "xschem wrote no netlist, see $log"
    }
    set spice [read_text $netlist]
    if {[element_lines $spice] eq {}} {
        reject $netlist "empty netlist, no element lines"
    }
    if {$bench} {
        if {[string tolower $dut] ni [top_instances $spice]} {
            reject $netlist "no instance of its dut $dut in the netlist"
        }
    } else {
        # xschem wraps a long line onto lines that start with +.
        regsub -all {\n\+} $spice { } joined
        if {![regexp -line -nocase {^\.subckt\s+(\S+)\s*(.*)$} $joined -> subckt ports]} {
            reject $netlist "no .subckt line in the netlist"
        }
        set ports [regexp -all -inline {\S+} $ports]
        if {$subckt ne $name || $ports ne $pins} {
            reject $netlist ".subckt $subckt $ports differs from the symbol's $name $pins"
        }
    }
    return $netlist
}

# ---- schematics --------------------------------------------------------

proc usage {} {
    puts "usage: tclsh netlist.tcl ?-build DIR? ?SCHEMATIC.sch ...?"
    exit 2
}

set schematics {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -build  {
            set argv [lassign $argv build]
            if {$build eq ""} {
                usage
            }
        }
        -*      { usage }
        default { lappend schematics $word }
    }
}
if {![llength $schematics]} {
    set schematics [concat \
        [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]] \
        [lsort [glob -nocomplain -directory [file join $root benches] *.sch]]]
    if {![llength $schematics]} {
        puts "netlist: FAIL no schematics in xschem/ or benches/"
        exit 1
    }
}
if {[auto_execok xschem] eq ""} {
    puts "netlist: FAIL xschem is not on PATH"
    exit 1
}

foreach schematic $schematics {
    set shown [string map [list $root/ {}] [file normalize $schematic]]
    if {[catch {netlist_one $schematic} result]} {
        puts "netlist: FAIL $shown: $result"
        incr failed
    } else {
        puts "netlist: $shown -> $result"
    }
}
puts "netlist: [llength $schematics] schematics, $failed failed"
exit [expr {$failed > 0}]
