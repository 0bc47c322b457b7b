# ----------------------------------------------------------------------
# wrong_width.toml   A wrong width alone
# ----------------------------------------------------------------------

[library]
schematic = "tests/cases/klayout_lvs/{cell}.spice"

[[cell]]
name = "mirror_wrong_width"
