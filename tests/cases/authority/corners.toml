# ------------------------------------------------------------------------------
# corners.toml : two signoff corners for the sweep command
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 3.0
