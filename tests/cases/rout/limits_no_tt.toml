# ----------------------------------------------------------------------
# limits_no_tt.toml   Corners without the typical one
# ----------------------------------------------------------------------

[[corner]]
name    = "ss"
process = "ss"
vdd     = 2.25
temp    = 85
