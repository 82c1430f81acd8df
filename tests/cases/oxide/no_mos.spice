* ------------------------------------------------------------------------------
* no_mos.spice : a cell with no kit MOS device
* ------------------------------------------------------------------------------

.subckt no_mos vdd vss outp outn tap0 tap1 tap2
xr1 outp outn vss rppd w=0.5u l=5u b=0
.ends no_mos
