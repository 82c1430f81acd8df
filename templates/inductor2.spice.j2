* {{ header }}
* ------------------------------------------------------------------------------
* inductor2.spice : lumped model of the symmetric spiral
* ------------------------------------------------------------------------------
* w, s and d in metres, nr_r in turns, freq in hertz. The PCell's feed leads
* are not part of the model; they belong to the top cell's feed lines.

.subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1 freq={{ freq }} dtemp=0

* ==============================================================================
* Constants
* ==============================================================================
.param mu0       = {{ mu0 }}
.param octagon   = {{ perimeter }}
.param wheeler1  = {{ k1 }}
.param wheeler2  = {{ k2 }}
.param sheet     = {{ sheet }}
.param thick     = {{ thickness }}
.param tcr       = {{ tcr }}
.param oxidecap  = {{ area_cap }}
.param troom     = {{ room }}
.param tcold     = {{ cold }}
.param thot      = {{ hot }}

* ==============================================================================
* Octagon
* ==============================================================================
.param outer     = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param average   = {(outer + d)/2}
.param fill      = {(outer - d)/(outer + d)}
.param turnlen   = {octagon*(nr_r*(d + w) + nr_r*(nr_r - 1)*(w + s))}

* ==============================================================================
* Inductance, modified Wheeler
* ==============================================================================
.param lspiral   = {wheeler1*mu0*nr_r*nr_r*average/(1 + wheeler2*fill)}

* ==============================================================================
* Series resistance with one-sided skin effect
* ==============================================================================
* The resistor meets R(freq, T) exactly at the three fit temperatures through
* tc1 and tc2. Its model card pins tnom at the fit's room temperature, so a
* deck's .options tnom cannot shift the fit.
.param rhoroom   = {sheet*thick}
.param rhocold   = {rhoroom*(1 + tcr*(tcold - troom))}
.param rhohot    = {rhoroom*(1 + tcr*(thot - troom))}
.param deproom   = {sqrt(rhoroom/(3.14159265358979*freq*mu0))}
.param depcold   = {sqrt(rhocold/(3.14159265358979*freq*mu0))}
.param dephot    = {sqrt(rhohot/(3.14159265358979*freq*mu0))}
.param rroom     = {rhoroom*turnlen/(w*deproom*(1 - exp(-thick/deproom)))}
.param rcold     = {rhocold*turnlen/(w*depcold*(1 - exp(-thick/depcold)))}
.param rhot      = {rhohot*turnlen/(w*dephot*(1 - exp(-thick/dephot)))}
.param slopecold = {(rcold/rroom - 1)/(tcold - troom)}
.param slopehot  = {(rhot/rroom - 1)/(thot - troom)}
.param rtc2      = {(slopecold - slopehot)/(tcold - thot)}
.param rtc1      = {slopecold - rtc2*(tcold - troom)}

* ==============================================================================
* Oxide capacitance, area only
* ==============================================================================
.param coxide    = {oxidecap*turnlen*w}

* ==============================================================================
* Network
* ==============================================================================
lspiral la mid {lspiral}
rspiral mid lb spiral_metal r={rroom} tc1={rtc1} tc2={rtc2} dtemp={dtemp}
ca      la sub {coxide/2}
cb      lb sub {coxide/2}
.model spiral_metal r (tnom={{ room }})

.ends inductor2
