* ----------------------------------------------------------------------
* sweep.sp
* Delay at one table point across the supply
* ----------------------------------------------------------------------
* {{ cell }} {{ kind }} from {{ related }} to {{ output }}, {{ models }} at {{ temp }} C, run {{ run }}
* slew {{ slew }} ns, external load {{ load }} pF, {{ voltages | length }} supply voltages

.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}
{% if fallback %}
.option method=gear
{% endif %}

* ---- supplies, altered for each voltage
VDD VDD 0 {{ voltages[0].vdd | number }}
VSS VSS 0 0

* ---- cell
XDUT {{ ports | join(' ') }} {{ cell }}

* ---- related pin moves from its level at the operating point along the input edge, side pins static
V{{ related }} {{ related }} 0 PWL(0 0 1n 0)
{% for pin in side_pins %}
V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}

* ---- external load, the table centre's
CLOAD {{ output }} 0 {{ load | number }}p
{% if kind == "three_state_enable" %}

* ---- hold of the floating output at the other rail, as another driver on the bus
* The switch has no capacitance of its own, so the load stays the table's.
* It is closed at the DC operating point.
VHOLD hold 0 DC 0
VCLOSED closed 0 PWL(0 1 1n 1)
SHOLD {{ output }} hold closed 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% endif %}

{% import "edge.inc" as edge with context %}

{#- One point at one supply, as decks/arc.sp and decks/tristate.sp time it #}
{% macro transient(name, point, state, window, guide) %}
{% if kind == "three_state_enable" %}
{{ edge.enable(name, point, state, window, guide, state.mid) }}
{% else %}
{{ edge.combinational_point(name, point, state.edges, window, guide, state.mid) }}
{% endif %}
{%- endmacro %}

.control
set num_threads=1
{% for supply in voltages %}

* ---- {{ supply.vdd | number }} V, delay at {{ supply.mid | number }} V
alter VDD dc = {{ supply.vdd | number }}
{% for state in supply.states %}

* ---- point {{ state.point.name }}: state {{ state.index }}, {{ state.label }}
{% for pin, value in state.side.items() %}
alter V{{ pin }} dc = {{ (supply.vdd if value else 0) | number }}
{% endfor %}
{% if state.point.scout %}
echo "@scout {{ state.point.name }}"
{{ transient("scout_" ~ state.point.name, state.point, state, state.point.scout, none) -}}
{% endif %}
echo "@point {{ state.point.name }}"
{{ transient(state.point.name, state.point, state, state.point.window, state.point.guide) -}}
echo "@done {{ state.point.name }}"
{% endfor %}
{% endfor %}
.endc
.end
