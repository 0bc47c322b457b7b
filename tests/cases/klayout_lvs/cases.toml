# ----------------------------------------------------------------------
# cases.toml   Mirror cases run in one check
# ----------------------------------------------------------------------

# Every case but mirror_absent gets a copy of the statement's mirror,
# with its top cell renamed to the case.
[library]
schematic = "tests/cases/klayout_lvs/{cell}.spice"

[[cell]]
name = "mirror_good"

[[cell]]
name = "mirror_wrong_width"

[[cell]]
name = "mirror_no_dummy"

[[cell]]
name = "mirror_port_renamed"

[[cell]]
name = "mirror_nokit"

[[cell]]
name = "mirror_garbled_device"

[[cell]]
name = "mirror_garbled"

[[cell]]
name = "mirror_absent"

[[cell]]
name      = "mirror_no_schematic"
schematic = "tests/cases/klayout_lvs/absent.spice"

[[cell]]
name = "mirror_pending"

[[cell]]
name = "mirror_stale"
