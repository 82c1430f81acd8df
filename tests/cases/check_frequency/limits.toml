# ------------------------------------------------------------------------------
# limits.toml : three corners for the frequency check's tests
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 3.0
temp    = 120
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "fast_cold"
process = "ff"
vdd     = 3.6
temp    = -20
res     = "bcs"
cap     = "bcs"
