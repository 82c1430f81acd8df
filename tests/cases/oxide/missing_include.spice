* ------------------------------------------------------------------------------
* missing_include.spice : includes a file that does not exist
* ------------------------------------------------------------------------------

.include no_such_file.spice

.subckt missing_include vdd vss outp outn tap0 tap1 tap2
xm1 outp tap0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends missing_include
