# ------------------------------------------------------------------------------
# corners_tt.toml : the typical corner alone
# ------------------------------------------------------------------------------

kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
