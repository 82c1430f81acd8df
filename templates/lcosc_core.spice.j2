* {{ header }}
* ------------------------------------------------------------------------------
* lcosc_core.spice : oscillator core without the spiral
* ------------------------------------------------------------------------------
{%- set study = study | default({}) %}
{%- macro fingers(name, count, d, g, s, b, model, w, l) %}
{%- set extra = study.get("trise", {}).get(name, "") %}
{%- if study.get("merge") %}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m={{ count }}{{ extra }}
{%- else %}
{%- for index in range(count) %}
x{{ name }}_{{ index }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ w }}u l={{ l }}u ng=1{{ extra }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

.subckt lcosc_core vdd vss outp outn vbias

* ==============================================================================
* Cross-coupled pairs
* ==============================================================================
{{- fingers("mp1", pair_pmos.fingers, "outp", "outn", "top", "top", "sg13_hv_pmos", pair_pmos.finger_w, pair_pmos.l) }}
{{- fingers("mp2", pair_pmos.fingers, "outn", "outp", "top", "top", "sg13_hv_pmos", pair_pmos.finger_w, pair_pmos.l) }}
{{- fingers("mn1", pair_nmos.fingers, "outp", "outn", "nsrc", "vss", "sg13_hv_nmos", pair_nmos.finger_w, pair_nmos.l) }}
{{- fingers("mn2", pair_nmos.fingers, "outn", "outp", "nsrc", "vss", "sg13_hv_nmos", pair_nmos.finger_w, pair_nmos.l) }}

* Source resistor: the tail current through it lifts the tank common mode by
* an I * RS that rises with temperature, which moves the varactors along C(V)
xrsrc nsrc vss vss rppd w={{ source_resistor.w }}u l={{ source_resistor.l }}u b=0{{ study.get("trise", {}).get("rsrc", "") }}

* ==============================================================================
* Tail and constant-gm reference
* ==============================================================================
{%- if tail_filter is defined %}
{{- fingers("mt", tail.fingers, "top", "pbiasf", "vdd", "vdd", "sg13_hv_pmos", tail.finger_w, tail.l) }}

* Tail-gate filter: the reference's noise reaches nsrc through the tail
xrf pbias pbiasf vss rppd w={{ tail_filter.rf_w }}u l={{ tail_filter.rf_l }}u b={{ tail_filter.rf_b }}{{ study.get("trise", {}).get("rf", "") }}
xcf pbiasf vdd cap_cmim w={{ tail_filter.cf_w }}u l={{ tail_filter.cf_l }}u
{%- if study.get("filter_bypass") %}

* Study decks only: RF bypassed, because the build-up of the oscillation
* leaves a charge on CF that would decay with RF * CF over microseconds.
* The steady state is that of the filter (doc/runs/filter_bypass.txt).
rfilter_bypass pbias pbiasf 100
{%- endif %}
{%- else %}
{{- fingers("mt", tail.fingers, "top", "pbias", "vdd", "vdd", "sg13_hv_pmos", tail.finger_w, tail.l) }}
{%- endif %}
{{- fingers("mr3", reference.mirror_fingers, "nbias", "pbias", "vdd", "vdd", "sg13_hv_pmos", reference.finger_w, reference.l) }}
{{- fingers("mr4", reference.mirror_fingers, "pbias", "pbias", "vdd", "vdd", "sg13_hv_pmos", reference.finger_w, reference.l) }}
{{- fingers("mr1", reference.diode_fingers, "nbias", "nbias", "vss", "vss", "sg13_hv_nmos", reference.finger_w, reference.l) }}
{{- fingers("mr2", reference.wide_fingers, "pbias", "nbias", "rs", "vss", "sg13_hv_nmos", reference.finger_w, reference.l) }}
xrs rs vss vss rppd w={{ reference.resistor_w }}u l={{ reference.resistor_l }}u b=0{{ study.get("trise", {}).get("rs", "") }}

* Start-up: sn is high while nbias is low, and the kick device pulls pbias down
* until the reference conducts. The pull-up gate sits on nbias, so its oxide
* never sees the full supply once the reference runs.
xms1 sn nbias vdd vdd sg13_hv_pmos w={{ startup.pullup_w }}u l={{ startup.pullup_l }}u ng=1{{ study.get("trise", {}).get("ms1", "") }}
{{- fingers("ms2", startup.sense_fingers, "sn", "nbias", "vss", "vss", "sg13_hv_nmos", startup.finger_w, startup.l) }}
{{- fingers("ms3", startup.kick_fingers, "pbias", "sn", "vss", "vss", "sg13_hv_nmos", startup.finger_w, startup.l) }}

* ==============================================================================
* Varactors and capacitors
* ==============================================================================
{%- if study.get("varactor_ff") %}
cv1 outp vbias {{ study.varactor_ff }}f
cv2 outn vbias {{ study.varactor_ff }}f
{%- else %}
{{- fingers("mv1", varactor.fingers, "vbias", "outp", "vbias", "vbias", "sg13_hv_pmos", varactor.finger_w, varactor.l) }}
{{- fingers("mv2", varactor.fingers, "vbias", "outn", "vbias", "vbias", "sg13_hv_pmos", varactor.finger_w, varactor.l) }}
{%- endif %}
xct1 outp outn cap_cmim w={{ tank_cap.w }}u l={{ tank_cap.l }}u
xct2 outn outp cap_cmim w={{ tank_cap.w }}u l={{ tank_cap.l }}u
xcb vbias vss cap_cmim w={{ bias_cap.w }}u l={{ bias_cap.l }}u

.ends lcosc_core
