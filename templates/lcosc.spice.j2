* {{ header }}
* ------------------------------------------------------------------------------
* lcosc.spice : oscillator with its spiral, bias divider and tap selector
* ------------------------------------------------------------------------------

* Code tap2 tap1 tap0 picks divider tap d0 to d7 as the varactor bias
.subckt lcosc vdd vss outp outn tap0 tap1 tap2
xcore vdd vss outp outn vbias lcosc_core
xdivider vdd vss d0 d1 d2 d3 d4 d5 d6 d7 divider
xselector d0 d1 d2 d3 d4 d5 d6 d7 tap0 tap1 tap2 vbias vss selector
xl1 outp outn vss inductor2 w={{ spiral.w }}u s={{ spiral.s }}u d={{ spiral.d }}u nr_r={{ spiral.turns }}
.ends lcosc
