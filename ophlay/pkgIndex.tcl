# ----------------------------------------------------------------------
# pkgIndex.tcl   Package index of ophlay
# ----------------------------------------------------------------------

package ifneeded ophlay 0.1 [list apply {{dir} {
    foreach file {ophlay unit mirror pair ring capbank block rows} {
        source [file join $dir $file.tcl]
    }
    package provide ophlay 0.1
}} $dir]
