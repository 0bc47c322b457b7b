# ----------------------------------------------------------------------
# helpers.tcl   Shared procs of the package tests
# ----------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

# ---- build folders -----------------------------------------------------

if {![info exists ::scratch_count]} {
    set ::scratch_count 0
}

proc scratch {} {
    set dir [makeDirectory scratch[incr ::scratch_count]]
    set ::env(OPHLAY_BUILD) $dir
    return $dir
}

proc written {dir} {
    return [lsort [glob -nocomplain -directory $dir -types f */*]]
}

proc contents {files} {
    set result {}
    foreach file $files {
        set channel [open $file]
        fconfigure $channel -translation binary
        lappend result $file [read $channel]
        close $channel
    }
    return $result
}

# A refused call ends in an ophlay: error that names the option and
# leaves the build folder as it was.
proc refused {option script {dir {}}} {
    if {$dir eq ""} {
        set dir [scratch]
    }
    set before [contents [written $dir]]
    set code [catch {uplevel #0 $script} message]
    set after [contents [written $dir]]
    return [list $code [string match "ophlay: *" $message] \
        [expr {[string first $option $message] >= 0}] [expr {$before eq $after}]]
}

# ---- ports -------------------------------------------------------------

proc mag_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {-> name index} [regexp -all -inline {rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+)} $text] {
        lappend ports $index $name
    }
    set ordered {}
    foreach {index name} [lsort -integer -stride 2 -index 0 $ports] {
        lappend ordered $name
    }
    return $ordered
}

proc subckt_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt \S+ (.*)$} $text -> ports
    return $ports
}

# result of a clean refusal
set ok {1 1 1 1}
