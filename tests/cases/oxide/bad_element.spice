* ------------------------------------------------------------------------------
* bad_element.spice : a resistor line without its value
* ------------------------------------------------------------------------------

.subckt bad_element vdd vss outp outn tap0 tap1 tap2
xm1 outp tap0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
rload vdd
.ends bad_element
