# ----------------------------------------------------------------------
# capacitance.tcl   Extracted bank capacitance against the hand value
# ----------------------------------------------------------------------

package require json

# ---- limits ------------------------------------------------------------
# Unit capacitance of cap_cmim from the kit's typical model, and the
# band that the measured value must fall in.
set area_ff_per_um2  1.5
set edge_ff_per_um   0.04
set ratio_low        0.90
set ratio_high       1.10
set frequency        1e6

proc fail {message} {
    puts "capacitance: FAIL $message"
    exit 1
}

proc read_text {path what} {
    if {![file isfile $path]} {
        fail "$what missing: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 3} {
    puts "usage: tclsh capacitance.tcl MANIFEST.json NETLIST.spice RUN_FOLDER"
    exit 2
}
lassign $argv manifest_path netlist_path run_folder

# ---- hand value --------------------------------------------------------

if {[catch {json::json2dict [read_text $manifest_path manifest]} manifest]} {
    fail "manifest does not parse: $manifest_path"
}
if {[catch {
    set cell [dict get $manifest cell]
    set primitive [dict get $manifest primitive]
    set w [dict get $manifest options w]
    set l [dict get $manifest options l]
    set units [dict get [lindex [dict get $manifest groups] 0] units]
}]} {
    fail "manifest lacks the cell, options w and l, or its first group: $manifest_path"
}
if {$primitive ne "capbank"} {
    fail "$cell is a $primitive, not a capacitor bank"
}
foreach value [list $w $l $units] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "manifest of $cell holds a size or count that is not a positive number: $value"
    }
}
set hand [expr {$units * ($area_ff_per_um2 * $w * $l + $edge_ff_per_um * 2 * ($w + $l))}]

# ---- netlist -----------------------------------------------------------

set text [read_text $netlist_path netlist]
if {![regexp -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
    fail "no .subckt line in $netlist_path"
}
if {$name ne $cell} {
    fail "$netlist_path holds $name, not $cell"
}
set ports [regexp -all -inline {\S+} $ports]
foreach port {T1 C} {
    if {$port ni $ports} {
        fail "$cell has no port $port in $netlist_path"
    }
}

# ---- deck --------------------------------------------------------------
# Every port but T1 is grounded, so the other groups and the common plate
# load T1 together, as the bank sees them in use.
set nodes {}
foreach port $ports {
    lappend nodes [expr {$port eq "T1" ? "top" : "0"}]
}
file mkdir $run_folder
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
file copy -force $spiceinit [file join $run_folder .spiceinit]
set deck [open [file join $run_folder capacitance.sp] w]
puts $deck "* capacitance of $cell from T1 to C"
puts $deck ".lib cornerCAP.lib cap_typ"
puts $deck ".include [file normalize $netlist_path]"
puts $deck "xbank $nodes $cell"
puts $deck "vprobe top 0 dc 0 ac 1"
puts $deck ".control"
puts $deck "ac lin 1 $frequency $frequency"
puts $deck "let cap_ff = -imag(i(vprobe)) / (2 * pi * $frequency) * 1e15"
puts $deck "print cap_ff"
puts $deck "quit"
puts $deck ".endc"
puts $deck ".end"
close $deck

# ---- simulation --------------------------------------------------------

set here [pwd]
cd $run_folder
set status [catch {exec env PDK=ihp-sg13g2 ngspice -b capacitance.sp 2>@1} output]
cd $here
set log [open [file join $run_folder capacitance.log] w]
puts $log $output
close $log
if {$status} {
    fail "ngspice did not finish, see [file join $run_folder capacitance.log]"
}
foreach line [split $output \n] {
    if {[regexp -nocase {error} $line]} {
        fail "ngspice reported: [string trim $line]"
    }
}
set found [regexp -all -inline -line {^cap_ff\s*=\s*(\S+)\s*$} $output]
if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
    fail "no single cap_ff figure in the ngspice output, see [file join $run_folder capacitance.log]"
}
set measured [lindex $found 1]

# ---- verdict -----------------------------------------------------------

if {$measured <= 0} {
    fail "$cell T1 to C reads [format %.4g $measured] fF, which is not a capacitance"
}
set ratio [expr {$measured / $hand}]
set verdict [expr {$ratio >= $ratio_low && $ratio <= $ratio_high ? "PASS" : "FAIL"}]
puts [format "capacitance: %s %s T1 to C measured %.2f fF, hand %.2f fF, ratio %.4f, band %.2f to %.2f" \
    $verdict $cell $measured $hand $ratio $ratio_low $ratio_high]
exit [expr {$verdict ne "PASS"}]
