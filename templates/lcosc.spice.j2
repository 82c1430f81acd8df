* {{ header }}
* ------------------------------------------------------------------------------
* lcosc.spice : oscillator core with its spiral
* ------------------------------------------------------------------------------

.subckt lcosc vdd vss outp outn vbias
xcore vdd vss outp outn vbias lcosc_core
xl1 outp outn vss inductor2 w={{ spiral.w }}u s={{ spiral.s }}u d={{ spiral.d }}u nr_r={{ spiral.turns }}
.ends lcosc
