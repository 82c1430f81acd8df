* ------------------------------------------------------------------------------
* single.spice : two kit NMOS under two levels, for the ngspice test
* ------------------------------------------------------------------------------
* xm1's gate sits on an inner net fed from tap0; xm2's gate is on vdd, so its
* gate to source sees the whole supply.

.subckt half in vdd vss
xm1 in mid vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xm2 mid vdd vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xr1 in mid vss rppd w=0.5u l=20u b=0
.ends half

.subckt single vdd vss outp outn tap0 tap1 tap2
xleaf tap0 vdd vss half
xr3 outp outn vss rppd w=0.5u l=5u b=0
xr4 outn vss vss rppd w=0.5u l=5u b=0
.ends single
