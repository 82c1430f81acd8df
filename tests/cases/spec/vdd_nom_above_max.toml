# ------------------------------------------------------------------------------
# vdd_nom_above_max.toml : nominal supply above the maximum
# ------------------------------------------------------------------------------

kit  = "ihp-sg13g2"
cell = "lcosc"

[frequency]
f_target_ghz = 2.1
f_min_ghz    = 1.8
f_max_ghz    = 2.4

[supply]
vdd_min_v  = 3.0
vdd_nom_v  = 3.401
vdd_max_v  = 3.4
idd_max_ma = 3.0

[temperature]
temp_min_c = -20
temp_max_c = 120

[load]
c_load_ff = 20
