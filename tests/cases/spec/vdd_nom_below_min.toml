# ------------------------------------------------------------------------------
# vdd_nom_below_min.toml : nominal supply below the minimum
# ------------------------------------------------------------------------------

kit  = "ihp-sg13g2"
cell = "lcosc"

[frequency]
f_target_ghz = 2.1
f_min_ghz    = 1.8
f_max_ghz    = 2.4

[supply]
vdd_min_v  = 3.2
vdd_nom_v  = 3.199
vdd_max_v  = 3.6
idd_max_ma = 3.0

[temperature]
temp_min_c = -20
temp_max_c = 120

[load]
c_load_ff = 20
