# ------------------------------------------------------------------------------
# unknown_key.toml : frequency key the reader does not know
# ------------------------------------------------------------------------------

kit  = "ihp-sg13g2"
cell = "lcosc"

[frequency]
f_target_ghz = 2.1
f_min_ghz    = 1.8
f_max_ghz    = 2.4
f_center_ghz = 2.1

[supply]
vdd_min_v  = 3.0
vdd_nom_v  = 3.3
vdd_max_v  = 3.6
idd_max_ma = 3.0

[temperature]
temp_min_c = -20
temp_max_c = 120

[load]
c_load_ff = 20
