# ----------------------------------------------------------------------
# pass_and_pending.toml   One passing mirror and one pending
# ----------------------------------------------------------------------

[library]
schematic = "tests/cases/klayout_lvs/{cell}.spice"

[[cell]]
name = "mirror_good"

[[cell]]
name = "mirror_pending"
