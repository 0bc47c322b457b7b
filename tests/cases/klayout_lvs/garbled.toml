# ----------------------------------------------------------------------
# garbled.toml   Not TOML
# ----------------------------------------------------------------------

[[cell]
name = mirror_good
