* spiral model impedance at one frequency, lb and sub grounded
* ------------------------------------------------------------------------------
* impedance.cir : AC deck for the inductor2 model test
* ------------------------------------------------------------------------------
* vmeas carries only the L-R branch current, because cb sits between lb and sub
* with both at ground.
.include inductor2.spice
.temp {temperature}

vin   la 0 dc 0 ac 1
vmeas lb 0 dc 0 ac 0
xl1   la lb 0 inductor2 w={w}u s={s}u d={d}u nr_r={nr}

.control
set numdgt=10
ac lin 1 {frequency} {frequency}
let zbranch = v(la)/i(vmeas)
let ycap = (-i(vin) - i(vmeas))/v(la)
let r_ohm = real(zbranch)
let l_h = imag(zbranch)/(2*pi*{frequency})
let chalf_f = imag(ycap)/(2*pi*{frequency})
print r_ohm l_h chalf_f
.endc
.end
