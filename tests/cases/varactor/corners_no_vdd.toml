# ------------------------------------------------------------------------------
# corners_no_vdd.toml : second corner without its supply
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
temp    = 120
res     = "wcs"
cap     = "wcs"
