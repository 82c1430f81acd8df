* {{ header }}
* ------------------------------------------------------------------------------
* divider.spice : rppd bias divider with taps d0 to d7
* ------------------------------------------------------------------------------

.subckt divider vdd vss d0 d1 d2 d3 d4 d5 d6 d7
{%- for segment in segments %}

* {{ segment.low }} to {{ segment.high }}, {{ segment.pieces }} x {{ "%.1f" | format(segment.target_ohm / segment.pieces) }} ohm
{%- for piece in pieces if piece.segment == loop.index0 %}
{{ piece.name }} {{ piece.a }} {{ piece.b }} vss rppd w={{ piece.w }}u l={{ piece.l }}u b=0
{%- endfor %}
{%- endfor %}

* Row-end dummies, both heads on vss
{%- for piece in pieces if piece.segment < 0 %}
{{ piece.name }} {{ piece.a }} {{ piece.b }} vss rppd w={{ piece.w }}u l={{ piece.l }}u b=0
{%- endfor %}

.ends divider
