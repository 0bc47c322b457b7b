# ----------------------------------------------------------------------
# xschemrc   Symbol paths of the project's schematics and benches
# ----------------------------------------------------------------------

set project_root [file dirname [file dirname [file normalize [info script]]]]

# ---- kit ---------------------------------------------------------------
# The kit is named here, never through the environment's PDK, because the
# machine sets PDK to another kit.
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
    set PDK_ROOT $env(PDK_ROOT)
} else {
    puts stderr "xschemrc: PDK_ROOT is not set, so the kit's symbols are missing"
    set PDK_ROOT {}
}
set PDK ihp-sg13g2
set kit_xschem $PDK_ROOT/$PDK/libs.tech/xschem

# ---- symbol search path ------------------------------------------------
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $project_root/xschem
append XSCHEM_LIBRARY_PATH :$project_root/benches
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$kit_xschem

# extra folders, such as the test cases
if {[info exists env(XSCHEM_USER_LIBRARY_PATH)]} {
    append XSCHEM_LIBRARY_PATH :$env(XSCHEM_USER_LIBRARY_PATH)
}

# ---- netlisting --------------------------------------------------------
# Interactive netlists go apart from those of make netlists, which empties
# build/xschem and build/benches on every run.
set netlist_type spice
set netlist_dir  $project_root/build/simulations
set spiceprefix  1
