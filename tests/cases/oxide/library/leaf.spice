* ------------------------------------------------------------------------------
* leaf.spice : one PMOS with its gate on an inner net
* ------------------------------------------------------------------------------

.subckt leaf a b vss
xm1 b gate a a sg13_hv_pmos w=1u l=0.5u ng=1
xr1 gate vss vss rppd w=0.5u l=5u b=0
.ends leaf
