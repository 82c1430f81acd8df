# ------------------------------------------------------------------------------
# tail_96.toml : largest tail over the narrower source resistor
# ------------------------------------------------------------------------------

# cross-coupled NMOS, fingers per device
[pair_nmos]
finger_w = 5.0
l        = 0.6
fingers  = 24

# cross-coupled PMOS, fingers per device
[pair_pmos]
finger_w = 5.0
l        = 0.5
fingers  = 80

# tail current source, mirrored from the reference
[tail]
finger_w = 5.0
l        = 1.0
fingers  = 96

# constant-gm reference of the first core, unchanged
[reference]
finger_w       = 5.0
l              = 1.0
mirror_fingers = 6
diode_fingers  = 2
wide_fingers   = 8
resistor_w     = 1.0
resistor_l     = 7.0

# start-up of the first core, unchanged
[startup]
pullup_w      = 5.0
pullup_l      = 20.0
sense_fingers = 2
kick_fingers  = 1
finger_w      = 5.0
l             = 1.0

# source resistor RS, rppd from nsrc to vss, um
[source_resistor]
w = 2.5
l = 3.65

# varactor fingers per device
[varactor]
finger_w = 10.0
l        = 1.0
fingers  = 36

# each of the two cross-wired MIM halves, trims f0
[tank_cap]
w = 2.56
l = 2.56

# vbias decoupling
[bias_cap]
w = 36.5
l = 36.5

# inductor2, um and turns
[spiral]
w     = 15.0
s     = 2.1
d     = 230.465
turns = 3
