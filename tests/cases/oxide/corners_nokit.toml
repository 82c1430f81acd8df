# ------------------------------------------------------------------------------
# corners_nokit.toml : the typical corner on a kit that does not exist
# ------------------------------------------------------------------------------

kit = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
