* ------------------------------------------------------------------------------
* ref_start.sp : reference start-up after a slow supply ramp
* ------------------------------------------------------------------------------
*
* The supply rises from 0 V over 1 ms with every node at 0 V, so the
* constant-gm reference starts from its zero-current state. A 10 ohm resistor
* stands for the spiral's DC path between the tank nodes.

.param ramp = 1m

* signoff writes each run's .temp and refuses a deck that sets its own

vdd   vdd   0 pwl(0 0 {ramp} {vdd} {1.2*ramp} {vdd})
vbias vbias 0 0.5
rtank outp  outn 10
xdut  vdd 0 outp outn vbias lcosc_core

.control
tran 1u 1.2m uic
meas tran idd avg i(vdd) from=1.15m to=1.2m
let idd_ma = -1000 * idd
print idd_ma
.endc

.end
