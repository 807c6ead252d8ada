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

* ---- related pin ramps, side pins static
V{{ related }} {{ related }} 0 PWL(0 0 1n 0)
{% for pin in side_pins %}
V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}

* ---- external load
CLOAD {{ output }} 0 1f

{% import "step.inc" as step with context %}

{#- One transient: input rises, output settles, input falls, output settles #}
{% macro transient(name, point, edges, window, guide) %}
destroy all
let window     = {{ window }}
{% if point.lower %}
let lower      = {{ point.lower }}
if window < lower
  let window = lower
end
{% endif %}
let t_rise     = {{ start | number }}
let t_rise_end = t_rise + {{ point.ramp | number }}
let t_fall     = t_rise_end + window
let t_fall_end = t_fall + {{ point.ramp | number }}
let t_stop     = t_fall_end + window
let t_check    = t_fall_end + 0.999 * window
let t_step     = (window + {{ point.ramp | number }}) / {{ steps }}
{% if guide %}
{{ step.crossing(guide) }}
{% endif %}
{% if split != 1 %}
* study deck: the largest step divided, to show what the step moves
let t_step     = t_step / {{ split }}
{% endif %}
{% for time in ("t_rise", "t_rise_end", "t_fall", "t_fall_end", "t_stop", "t_check", "t_step") %}
set {{ time }} = "$&{{ time }}"
{% endfor %}
alter @V{{ related }}[pwl] = [ 0 0 $t_rise 0 $t_rise_end {{ vdd }} $t_fall {{ vdd }} $t_fall_end 0 ]
alter CLOAD c = {{ point.load | number }}p
tran $t_step $t_stop 0 $t_step
echo "@span $t_stop"
echo "@plot $curplot"
let reached = time[length(time) - 1] - $t_stop * 0.999999
echo "@reached $&reached"
{% for edge in edges %}
meas tran {{ name }}_{{ edge.delay }} trig v({{ related }}) val={{ mid | number }} {{ edge.input }}=1 td=${{ edge.start }} targ v({{ output }}) val={{ mid | number }} {{ edge.output }}=1 td=${{ edge.start }}
meas tran {{ name }}_{{ edge.slew }} trig v({{ output }}) val={{ edge.slew_from | number }} {{ edge.output }}=1 td=${{ edge.start }} targ v({{ output }}) val={{ edge.slew_to | number }} {{ edge.output }}=1 td=${{ edge.start }}
{% endfor %}
meas tran {{ name }}_settle_first find v({{ output }}) at=$t_fall
meas tran {{ name }}_settle_last find v({{ output }}) at=$t_check
let size = abs({{ name }}_cr) + abs({{ name }}_cf) + 2 * ({{ name }}_tr + {{ name }}_tf)
set size_{{ name }} = "$&size"
let slew = {{ name }}_tr
if {{ name }}_tf < slew
  let slew = {{ name }}_tf
end
set slew_{{ name }} = "$&slew"
let delay = abs({{ name }}_cr)
if abs({{ name }}_cf) < delay
  let delay = abs({{ name }}_cf)
end
set delay_{{ name }} = "$&delay"
{% endmacro %}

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
{{ transient("scout_" ~ point.name, point, state.edges, point.scout, none) -}}
{% endif %}
echo "@point {{ point.name }}"
{{ transient(point.name, point, state.edges, point.window, point.guide) -}}
echo "@done {{ point.name }}"
{% endfor %}
{% endfor %}
.endc
.end
