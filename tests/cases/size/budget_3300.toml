# ------------------------------------------------------------------------------
# budget_3300.toml : design spec with a current budget of 3.3 mA
# ------------------------------------------------------------------------------

kit  = "ihp-sg13g2"
cell = "lcosc"

# ==============================================================================
# Frequency
# ==============================================================================

[frequency]
f_target_ghz = 2.1
f_min_ghz    = 1.8
f_max_ghz    = 2.4

# ==============================================================================
# Supply
# ==============================================================================

[supply]
vdd_min_v  = 3.0
vdd_nom_v  = 3.3
vdd_max_v  = 3.6
idd_max_ma = 3.3

# ==============================================================================
# Temperature
# ==============================================================================

[temperature]
temp_min_c = -20
temp_max_c = 120

# ==============================================================================
# Load
# ==============================================================================

# load on each of outp and outn
[load]
c_load_ff = 20
