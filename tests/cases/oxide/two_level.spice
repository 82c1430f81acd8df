* ------------------------------------------------------------------------------
* two_level.spice : two levels of own subcircuits over kit MOS devices
* ------------------------------------------------------------------------------

.include inverter.spice

.subckt stage in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss inverter
xr mid vss vss rppd w=0.5u l=5u b=0
.ends stage

* leaf is found in library/, not included
.subckt two_level vdd vss outp outn tap0 tap1 tap2
xa tap0 inner vdd vss stage
xb inner outp vdd 0 stage
xc tap2 outn vss leaf
xm3 outn tap1 gnd vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends two_level
