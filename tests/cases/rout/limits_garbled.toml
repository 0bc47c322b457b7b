# ----------------------------------------------------------------------
# limits_garbled.toml   Not TOML
# ----------------------------------------------------------------------

[[corner]
name = tt
