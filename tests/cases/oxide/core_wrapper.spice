* ------------------------------------------------------------------------------
* core_wrapper.spice : lcosc_core with its spiral and vbias at 0.75 of vdd
* ------------------------------------------------------------------------------
* Stands in for the top cell until the divider and selector exist. The tap
* pins go nowhere, and an ideal source holds vbias, so this is no cell of
* the block.

.include ../../../cells/lcosc_core.spice
.include ../../../models/inductor2.spice

.subckt core_wrapper vdd vss outp outn tap0 tap1 tap2
xcore vdd vss outp outn vbias lcosc_core
xl1 outp outn vss inductor2 w=15.0u s=2.1u d=230.465u nr_r=3
ebias vbias vss vdd vss 0.75
.ends core_wrapper
