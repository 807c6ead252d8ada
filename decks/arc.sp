* ----------------------------------------------------------------------
* arc.sp
* Combinational arcs of one related pin, all states
* ----------------------------------------------------------------------
* {{ cell }} from {{ related }} to {{ output }} at {{ corner.name }}, run {{ run }}

.lib cornerMOSlv.lib {{ corner.models }}
.include {{ netlist }}
.temp {{ corner.temp }}
{% if fallback %}
.option method=gear
{% endif %}

* ---- supplies
VDD VDD 0 {{ vdd }}
VSS VSS 0 0

* ---- cell
XDUT {{ ports | join(' ') }} {{ cell }}

* ---- related pin moves from its level at the operating point along the input edge, side pins static
V{{ related }} {{ related }} 0 PWL(0 0 1n 0)
{% for pin in side_pins %}
V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}

* ---- external load
CLOAD {{ output }} 0 1f

{% import "edge.inc" as edge with context %}

.control
set num_threads=1
{% for state in states %}

* ---- state {{ state.index }}: {{ state.label }}, {{ state.sense }}
{% for pin, value in state.side.items() %}
alter V{{ pin }} dc = {{ vdd if value else 0 }}
{% endfor %}
{% for point in state.points %}

* ---- point {{ point.name }}: slew {{ point.slew }} ns, load {{ point.load }} pF
{% if point.scout %}
echo "@scout {{ point.name }}"
{{ edge.combinational_point("scout_" ~ point.name, point, state.edges, point.scout, none, mid) }}
{% endif %}
echo "@point {{ point.name }}"
{{ edge.combinational_point(point.name, point, state.edges, point.window, point.guide, mid) }}
echo "@done {{ point.name }}"
{% endfor %}
{% endfor %}
.endc
.end
