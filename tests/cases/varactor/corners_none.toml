# ------------------------------------------------------------------------------
# corners_none.toml : limits without a corner table
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "supply_current"
figure = "tc.idd_max_ma"
max    = 3
unit   = "mA"
