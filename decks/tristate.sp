* ----------------------------------------------------------------------
* tristate.sp
* Three-state enable or disable arcs of one pin
* ----------------------------------------------------------------------
* {{ cell }} {{ kind }} from {{ related }} to {{ output }} at {{ corner.name }}, run {{ run }}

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

* ---- related pin moves along the input edge, side pins static
V{{ related }} {{ related }} 0 PWL(0 0 1n 0)
{% for pin in side_pins %}
V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}

{% if kind == "three_state_enable" %}
* ---- external load
CLOAD {{ output }} 0 1f

* ---- hold of the floating output at the other rail, as another driver on the bus
* The switch is closed at the DC operating point and has no capacitance of its own,
* so the load stays the table's.
VHOLD hold 0 DC 0
VCLOSED closed 0 PWL(0 1 1n 1)
SHOLD {{ output }} hold closed 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% else %}
* ---- output held at the other rail by a second driver on the bus
* An ideal source takes the cell's whole current, so no load enters.
VHOLD {{ output }} 0 DC 0
{% endif %}

{% import "edge.inc" as edge with context %}

{#- One disable transient from the DC operating point: the related pin
    moves once, from on to off, while the output is held at the other rail #}
{% macro disable(name, point, state, window, fine) %}
destroy all
{{ edge.times(window, point.lower, point.span, none) }}
{% if fine %}
let fine       = {{ fine }}
if fine < t_step
  let t_step = fine
end
set t_step     = "$&t_step"
{% endif %}
{{ edge.drive(related, point, state.before, state.after) }}
alter VHOLD dc = {{ state.hold }}
{{ edge.simulate() }}
* the delay ends where the cell's current into the held output falls to the release share
meas tran {{ name }}_before find i(VHOLD) at=$t_edge
let release    = abs(i(VHOLD))
let target     = {{ release_share | number }} * abs({{ name }}_before)
set target     = "$&target"
meas tran {{ name }}_delay trig v({{ related }}) val={{ mid | number }} {{ state.input }}=1 td=$t_edge targ release val=$target fall=1 td=$t_edge
meas tran {{ name }}_after find release at=$t_check
{%- endmacro %}

{% macro transient(name, point, state, window, guide, fine) %}
{% if kind == "three_state_enable" %}
{{ edge.enable(name, point, state, window, guide, mid) }}
{% else %}
{{ disable(name, point, state, window, fine) }}
{% endif %}
{%- endmacro %}

.control
set num_threads=1
{% for state in states %}

* ---- state {{ state.index }}: {{ state.label }}, {{ output }} {{ state.description }}
{% for pin, value in state.side.items() %}
alter V{{ pin }} dc = {{ vdd if value else 0 }}
{% endfor %}
{% for point in state.points %}

* ---- point {{ point.name }}: slew {{ point.slew }} ns{{ (", load %s pF" % point.load) if kind == "three_state_enable" else "" }}
{% if point.scout %}
echo "@scout {{ point.name }}"
{{ transient("scout_" ~ point.name, point, state, point.scout, none, none) -}}
{% endif %}
echo "@point {{ point.name }}"
{{ transient(point.name, point, state, point.window, point.guide, point.fine) -}}
echo "@done {{ point.name }}"
{% endfor %}
{% endfor %}
.endc
.end
