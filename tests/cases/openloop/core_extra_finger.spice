* ------------------------------------------------------------------------------
* core_extra_finger.spice : a third xmn1 finger
* ------------------------------------------------------------------------------

.subckt lcosc_core vdd vss outp outn vbias
xmp1_0 outp outn top top sg13_hv_pmos w=5.0u l=0.5u ng=1
xmp1_1 outp outn top top sg13_hv_pmos w=5.0u l=0.5u ng=1
xmp2_0 outn outp top top sg13_hv_pmos w=5.0u l=0.5u ng=1
xmp2_1 outn outp top top sg13_hv_pmos w=5.0u l=0.5u ng=1
xmn1_0 outp outn vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1
xmn1_1 outp outn vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1
xmn1_2 outp outn vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1
xmn2_0 outn outp vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1
xmn2_1 outn outp vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1
xmt_0 top pbias vdd vdd sg13_hv_pmos w=5.0u l=1.0u ng=1
xmv1_0 vbias outp vbias vbias sg13_hv_pmos w=10.0u l=1.0u ng=1
xmv2_0 vbias outn vbias vbias sg13_hv_pmos w=10.0u l=1.0u ng=1
.ends lcosc_core
