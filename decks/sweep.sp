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

* ---- related pin ramps, side pins static
V{{ related }} {{ related }} 0 PWL(0 0 1n 0)
{% for pin in side_pins %}
V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}

* ---- external load, the table centre's
CLOAD {{ output }} 0 {{ load | number }}p
{% if kind == "three_state_enable" %}

* ---- hold of the floating output at the other rail, as another driver on the bus
* The switch has no capacitance of its own, so the load stays the table's.
VHOLD hold 0 DC 0
VCLOSED closed 0 PWL(0 0 1n 0)
SHOLD {{ output }} hold closed 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% endif %}

{% import "step.inc" as step with context %}

{#- One transient at one supply. A combinational point ramps the related
    pin up and down, one output edge each. An enable point first drives
    the output at its level, turns it off, holds it at the other rail and
    releases it as the measured ramp starts, as decks/tristate.sp does. #}
{% macro transient(name, point, state, window, guide) %}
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
let t_edge_end = t_edge + {{ ramp | number }}
let t_stop     = t_edge_end + window
let t_check    = t_edge_end + 0.999 * window
let t_step     = (window + {{ ramp | number }}) / {{ steps }}
{% else %}
let t_rise     = {{ start | number }}
let t_rise_end = t_rise + {{ ramp | number }}
let t_fall     = t_rise_end + window
let t_fall_end = t_fall + {{ ramp | number }}
let t_stop     = t_fall_end + window
let t_check    = t_fall_end + 0.999 * window
let t_step     = (window + {{ ramp | number }}) / {{ steps }}
{% endif %}
{% if guide %}
{{ step.crossing(guide) }}
{% endif %}
{% for time in times %}
set {{ time }} = "$&{{ time }}"
{% endfor %}
{% if kind == "three_state_enable" %}
alter @V{{ related }}[pwl] = [ 0 {{ state.after | number }} $t_off {{ state.after | number }} $t_off_end {{ state.before | number }} $t_edge {{ state.before | number }} $t_edge_end {{ state.after | number }} ]
alter @VCLOSED[pwl] = [ 0 0 $t_close 0 $t_closed 1 $t_release 1 $t_open 0 ]
{% else %}
alter @V{{ related }}[pwl] = [ 0 0 $t_rise 0 $t_rise_end {{ state.vdd | number }} $t_fall {{ state.vdd | number }} $t_fall_end 0 ]
{% endif %}
tran $t_step $t_stop 0 $t_step
echo "@span $t_stop"
echo "@plot $curplot"
let reached = time[length(time) - 1] - $t_stop * 0.999999
echo "@reached $&reached"
{% if kind == "three_state_enable" %}
meas tran {{ name }}_delay trig v({{ related }}) val={{ state.mid | number }} {{ state.input }}=1 td=$t_edge targ v({{ output }}) val={{ state.mid | number }} {{ state.output }}=1 td=$t_edge
meas tran {{ name }}_slew trig v({{ output }}) val={{ state.slew_from | number }} {{ state.output }}=1 td=$t_edge targ v({{ output }}) val={{ state.slew_to | number }} {{ state.output }}=1 td=$t_edge
meas tran {{ name }}_settle_first find v({{ output }}) at=$t_edge
meas tran {{ name }}_settle_last find v({{ output }}) at=$t_check
let size = 2 * (abs({{ name }}_delay) + 2 * {{ name }}_slew)
let slew = {{ name }}_slew
let delay = abs({{ name }}_delay)
{% else %}
{% for edge in state.edges %}
meas tran {{ name }}_{{ edge.delay }} trig v({{ related }}) val={{ state.mid | number }} {{ edge.input }}=1 td=${{ edge.start }} targ v({{ output }}) val={{ state.mid | number }} {{ edge.output }}=1 td=${{ edge.start }}
meas tran {{ name }}_{{ edge.slew }} trig v({{ output }}) val={{ edge.slew_from | number }} {{ edge.output }}=1 td=${{ edge.start }} targ v({{ output }}) val={{ edge.slew_to | number }} {{ edge.output }}=1 td=${{ edge.start }}
{% endfor %}
meas tran {{ name }}_settle_first find v({{ output }}) at=$t_fall
meas tran {{ name }}_settle_last find v({{ output }}) at=$t_check
let size = abs({{ name }}_cr) + abs({{ name }}_cf) + 2 * ({{ name }}_tr + {{ name }}_tf)
let slew = {{ name }}_tr
if {{ name }}_tf < slew
  let slew = {{ name }}_tf
end
let delay = abs({{ name }}_cr)
if abs({{ name }}_cf) < delay
  let delay = abs({{ name }}_cf)
end
{% endif %}
set size_{{ name }} = "$&size"
set slew_{{ name }} = "$&slew"
set delay_{{ name }} = "$&delay"
{% endmacro %}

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
{% if kind == "three_state_enable" %}
alter VHOLD dc = {{ state.hold | number }}
{% endif %}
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
