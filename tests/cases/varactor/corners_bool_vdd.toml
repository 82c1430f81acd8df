# ------------------------------------------------------------------------------
# corners_bool_vdd.toml : supply given as a boolean
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = true
temp    = 27
