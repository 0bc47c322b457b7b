# ----------------------------------------------------------------------
# no_cells.toml   A library with no cell
# ----------------------------------------------------------------------

[library]
schematic = "tests/cases/klayout_lvs/{cell}.spice"
