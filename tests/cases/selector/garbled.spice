* Test case: cells/selector.spice with a pass-gate line cut short

.subckt selector d0 d1 d2 d3 d4 d5 d6 d7 tap0 tap1 tap2 vbias vss

* ==============================================================================
* Tap-bit inverters
* ==============================================================================
* Powered from d7, the highest tap, so that a pin at 3.3 V and a gate at
* d7 stay within the oxide limit at vdd = 3.6 V
xinv0a_n sel0_n tap0 vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xinv0a_p sel0_n tap0 d7 d7 sg13_hv_pmos w=2.5u l=2.0u ng=1
xinv0b_n sel0 sel0_n vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xinv0b_p sel0 sel0_n d7 d7 sg13_hv_pmos w=2.5u l=2.0u ng=1
xinv1a_n sel1_n tap1 vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xinv1a_p sel1_n tap1 d7 d7 sg13_hv_pmos w=2.5u l=2.0u ng=1
xinv1b_n sel1 sel1_n vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xinv1b_p sel1 sel1_n d7 d7 sg13_hv_pmos w=2.5u l=2.0u ng=1
xinv2a_n sel2_n tap2 vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xinv2a_p sel2_n tap2 d7 d7 sg13_hv_pmos w=2.5u l=2.0u ng=1
xinv2b_n sel2 sel2_n vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xinv2b_p sel2 sel2_n d7 d7 sg13_hv_pmos w=2.5u l=2.0u ng=1

* ==============================================================================
* PMOS pass-gate tree
* ==============================================================================
* Every well sits on d7, so no junction is forward-biased at any code
xpass1_d0_0 pair0 sel0 d0 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d0_1 pair0 sel0 d0 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d1_0 pair0 sel0_n d1 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d1_1 pair0 sel0_n d1 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d2_0 pair1 sel0 d2 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d2_1 pair1 sel0 d2 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d3_0 pair1 sel0_n d3 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d3_1 pair1 sel0_n d3 d7
xpass1_d4_0 pair2 sel0 d4 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d4_1 pair2 sel0 d4 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d5_0 pair2 sel0_n d5 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d5_1 pair2 sel0_n d5 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d6_0 pair3 sel0 d6 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d6_1 pair3 sel0 d6 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d7_0 pair3 sel0_n d7 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass1_d7_1 pair3 sel0_n d7 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair0_0 quad0 sel1 pair0 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair0_1 quad0 sel1 pair0 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair1_0 quad0 sel1_n pair1 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair1_1 quad0 sel1_n pair1 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair2_0 quad1 sel1 pair2 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair2_1 quad1 sel1 pair2 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair3_0 quad1 sel1_n pair3 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass2_pair3_1 quad1 sel1_n pair3 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass3_quad0_0 vbias sel2 quad0 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass3_quad0_1 vbias sel2 quad0 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass3_quad1_0 vbias sel2_n quad1 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1
xpass3_quad1_1 vbias sel2_n quad1 d7 sg13_hv_pmos w=7.5u l=0.5u ng=1

.ends selector
