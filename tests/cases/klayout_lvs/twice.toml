# ----------------------------------------------------------------------
# twice.toml   One cell listed twice
# ----------------------------------------------------------------------

[library]
schematic = "tests/cases/klayout_lvs/{cell}.spice"

[[cell]]
name = "mirror_good"

[[cell]]
name = "mirror_good"
