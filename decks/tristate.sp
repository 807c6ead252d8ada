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

* ---- related pin ramps, side pins static
V{{ related }} {{ related }} 0 PWL(0 0 1n 0)
{% for pin in side_pins %}
V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}

{% if kind == "three_state_enable" %}
* ---- external load
CLOAD {{ output }} 0 1f

* ---- hold of the floating output at the other rail, as another driver on the bus
* The switch has no capacitance of its own, so the load stays the table's.
VHOLD hold 0 DC 0
VCLOSED closed 0 PWL(0 0 1n 0)
SHOLD {{ output }} hold closed 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% else %}
* ---- output held at the other rail by a second driver on the bus
* An ideal source takes the cell's whole current, so no load enters.
VHOLD {{ output }} 0 DC 0
{% endif %}

{% import "step.inc" as step with context %}

{#- One transient. A disable arc's related pin moves once, from on to off,
    while the output is held at the other rail. An enable arc's first drives
    the output at its level, turns it off, holds it at the other rail and
    releases it as the measured ramp starts, so the cell's inner nodes hold
    the charge that such a history leaves. #}
{% macro transient(name, point, state, window, guide, fine) %}
destroy all
let window     = {{ window }}
{% if point.lower %}
let lower      = {{ point.lower }}
if window < lower
  let window = lower
end
{% endif %}
{% if kind == "three_state_enable" %}
let t_off      = {{ start | number }}
let t_off_end  = t_off + {{ history.ramp | number }}
let t_close    = t_off_end + {{ history.gap | number }}
let t_closed   = t_close + 1p
let t_edge     = t_closed + {{ history.hold | number }}
let t_release  = t_edge - 1p
let t_open     = t_edge - 0.5p
{% else %}
let t_edge     = {{ start | number }}
{% endif %}
let t_edge_end = t_edge + {{ point.ramp | number }}
let t_stop     = t_edge_end + window
let t_check    = t_edge_end + 0.999 * window
let t_step     = (window + {{ point.ramp | number }}) / {{ steps }}
{% if guide %}
{{ step.crossing(guide) }}
{% elif fine %}
let fine       = {{ fine }}
if fine < t_step
  let t_step = fine
end
{% endif %}
{% if split != 1 %}
* study deck: the largest step divided, to show what the step moves
let t_step     = t_step / {{ split }}
{% endif %}
{% for time in times %}
set {{ time }} = "$&{{ time }}"
{% endfor %}
{% if kind == "three_state_enable" %}
alter @V{{ related }}[pwl] = [ 0 {{ state.after }} $t_off {{ state.after }} $t_off_end {{ state.before }} $t_edge {{ state.before }} $t_edge_end {{ state.after }} ]
alter VHOLD dc = {{ state.hold }}
alter @VCLOSED[pwl] = [ 0 0 $t_close 0 $t_closed 1 $t_release 1 $t_open 0 ]
alter CLOAD c = {{ point.load | number }}p
{% else %}
alter @V{{ related }}[pwl] = [ 0 {{ state.before }} $t_edge {{ state.before }} $t_edge_end {{ state.after }} ]
alter VHOLD dc = {{ state.hold }}
{% endif %}
tran $t_step $t_stop 0 $t_step
echo "@span $t_stop"
echo "@plot $curplot"
let reached = time[length(time) - 1] - $t_stop * 0.999999
echo "@reached $&reached"
{% if kind == "three_state_enable" %}
meas tran {{ name }}_delay trig v({{ related }}) val={{ mid | number }} {{ state.input }}=1 td=$t_edge targ v({{ output }}) val={{ mid | number }} {{ state.output }}=1 td=$t_edge
meas tran {{ name }}_slew trig v({{ output }}) val={{ state.slew_from | number }} {{ state.output }}=1 td=$t_edge targ v({{ output }}) val={{ state.slew_to | number }} {{ state.output }}=1 td=$t_edge
meas tran {{ name }}_settle_first find v({{ output }}) at=$t_edge
meas tran {{ name }}_settle_last find v({{ output }}) at=$t_check
let size = 2 * (abs({{ name }}_delay) + 2 * {{ name }}_slew)
set size_{{ name }} = "$&size"
let slew = {{ name }}_slew
set slew_{{ name }} = "$&slew"
let delay = abs({{ name }}_delay)
set delay_{{ name }} = "$&delay"
{% else %}
* the delay ends where the cell's current into the held output falls to the release share
meas tran {{ name }}_before find i(VHOLD) at=$t_edge
let release    = abs(i(VHOLD))
let target     = {{ release_share | number }} * abs({{ name }}_before)
set target     = "$&target"
meas tran {{ name }}_delay trig v({{ related }}) val={{ mid | number }} {{ state.input }}=1 td=$t_edge targ release val=$target fall=1 td=$t_edge
meas tran {{ name }}_after find release at=$t_check
{% endif %}
{% endmacro %}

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
