# ------------------------------------------------------------------------------
# missing_section.toml : tail section left out
# ------------------------------------------------------------------------------

[pair_nmos]
finger_w = 5.0
l        = 0.6
fingers  = 16

[pair_pmos]
finger_w = 5.0
l        = 0.5
fingers  = 32

[reference]
finger_w        = 5.0
l               = 1.0
mirror_fingers  = 2
diode_fingers   = 2
wide_fingers    = 8
resistor_w      = 1.0
resistor_l      = 7.0

[startup]
pullup_w        = 5.0
pullup_l        = 20.0
sense_fingers   = 2
kick_fingers    = 1
finger_w        = 5.0
l               = 1.0

[source_resistor]
w = 3.0
l = 3.68

[varactor]
finger_w = 10.0
l        = 1.0
fingers  = 12

[tank_cap]
w = 16.8
l = 16.8

[bias_cap]
w = 36.5
l = 36.5

[spiral]
w     = 15.0
s     = 2.1
d     = 230.465
turns = 3
