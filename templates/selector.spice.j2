* {{ header }}
* ------------------------------------------------------------------------------
* selector.spice : tap selector of the varactor bias
* ------------------------------------------------------------------------------

.subckt selector d0 d1 d2 d3 d4 d5 d6 d7 tap0 tap1 tap2 vbias vss

* ==============================================================================
* Tap-bit inverters
* ==============================================================================
* Powered from {{ rail }}, the highest tap, so that a pin at 3.3 V and a gate at
* {{ rail }} stay within the oxide limit at vdd = 3.6 V
{%- for name, input, output in inverters %}
x{{ name }}_n {{ output }} {{ input }} vss vss sg13_hv_nmos w={{ selector.inverter_nmos_w }}u l={{ selector.inverter_nmos_l }}u ng=1
x{{ name }}_p {{ output }} {{ input }} {{ rail }} {{ rail }} sg13_hv_pmos w={{ selector.inverter_pmos_w }}u l={{ selector.inverter_pmos_l }}u ng=1
{%- endfor %}

* ==============================================================================
* PMOS pass-gate tree
* ==============================================================================
* Every well sits on {{ rail }}, so no junction is forward-biased at any code
{%- for name, level, output, input, gate in switches %}
{%- for index in range(selector.pass_fingers) %}
x{{ name }}_{{ index }} {{ output }} {{ gate }} {{ input }} {{ rail }} sg13_hv_pmos w={{ selector.pass_w }}u l={{ selector.pass_l }}u ng=1
{%- endfor %}
{%- endfor %}

.ends selector
