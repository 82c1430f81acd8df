* ------------------------------------------------------------------------------
* inverter.spice : one hv inverter, written with continuations and braces
* ------------------------------------------------------------------------------

.subckt inverter in out vdd vss
.param width = 1u
xmp out in vdd vdd sg13_hv_pmos w={2 * width}
+ l = 0.5u ng=1
xmn out in vss vss sg13_hv_nmos w={width} l=0.6u ng=1 $ inline comment
.ends inverter
