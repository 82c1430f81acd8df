* ------------------------------------------------------------------------------
* unknown.spice : an instance of a subcircuit defined nowhere
* ------------------------------------------------------------------------------

.subckt unknown vdd vss outp outn tap0 tap1 tap2
xm1 outp tap0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xbuffer tap1 outn vdd vss nosuchcell
.ends unknown
