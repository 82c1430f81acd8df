* ------------------------------------------------------------------------------
* short_mos.spice : a kit MOS instance with three nodes
* ------------------------------------------------------------------------------

.subckt short_mos vdd vss outp outn tap0 tap1 tap2
xm1 outp tap0 vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends short_mos
