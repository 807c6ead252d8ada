* ----------------------------------------------------------------------
* edge.inc
* One measured edge from the DC operating point
* ----------------------------------------------------------------------
{#- Every measured edge starts from the steady state of its side state:
    the related pin sits at the level the edge leaves at the DC operating
    point, so no earlier edge charges the inner nodes of a stack. The
    point's window and largest step come from the caller. #}
{% import "step.inc" as step with context %}

{% macro times(window, lower, span, guide) %}
let window     = {{ window }}
{% if lower %}
let lower      = {{ lower }}
if window < lower
  let window = lower
end
{% endif %}
let t_edge     = {{ start | number }}
let t_edge_end = t_edge + {{ span | number }}
let t_stop     = t_edge_end + window
let t_check    = t_edge_end + 0.999 * window
let t_step     = (window + {{ span | number }}) / {{ steps }}
{% if guide %}
{{ step.crossing(guide) }}
{% endif %}
{% if split != 1 %}
* study deck: the largest step divided, to show what the step moves
let t_step     = t_step / {{ split }}
{% endif %}
{% for time in ("t_edge", "t_edge_end", "t_stop", "t_check", "t_step") %}
set {{ time }} = "$&{{ time }}"
{% endfor %}
{%- endmacro %}

{#- The input edge: the related pin leaves its level at t_edge and
    follows the library's edge shape, scaled to the point's slew #}
{% macro drive(pin, point, before, after) %}
alter @V{{ pin }}[pwl] = [ 0 {{ before | number }}{% for offset, share in point.shape %} {{ (start + offset) | number }} {{ (before + share * (after - before)) | number }}{% endfor %} ]
{%- endmacro %}

{% macro simulate() %}
tran $t_step $t_stop 0 $t_step
echo "@span $t_stop"
echo "@plot $curplot"
let reached = time[length(time) - 1] - $t_stop * 0.999999
echo "@reached $&reached"
{%- endmacro %}

{#- One input edge of a combinational arc. Its measures are kept as
    variables, because the next transient destroys this plot. #}
{% macro combinational(name, point, edge, window, guide, mid) %}
destroy all
{{ times(window, point.lower, point.span, guide) }}
{{ drive(related, point, edge.before, edge.after) }}
alter CLOAD c = {{ point.load | number }}p
{{ simulate() }}
meas tran {{ name }}_{{ edge.delay }} trig v({{ related }}) val={{ mid | number }} {{ edge.input }}=1 td=$t_edge targ v({{ output }}) val={{ mid | number }} {{ edge.output }}=1 td=$t_edge
meas tran {{ name }}_{{ edge.slew }} trig v({{ output }}) val={{ edge.slew_from | number }} {{ edge.output }}=1 td=$t_edge targ v({{ output }}) val={{ edge.slew_to | number }} {{ edge.output }}=1 td=$t_edge
meas tran {{ name }}_{{ edge.settle }} find v({{ output }}) at=$t_check
set {{ name }}_{{ edge.delay }} = "$&{{ name }}_{{ edge.delay }}"
set {{ name }}_{{ edge.slew }} = "$&{{ name }}_{{ edge.slew }}"
{%- endmacro %}

{#- Both input edges of a combinational point, and the size, slew and
    delay that later points take their windows and steps from #}
{% macro combinational_point(name, point, edges, window, guide, mid) %}
{% for edge in edges %}
{{ combinational(name, point, edge, window, guide, mid) }}
{% endfor %}
let size = abs(${{ name }}_cr) + abs(${{ name }}_cf) + 2 * (${{ name }}_tr + ${{ name }}_tf)
set size_{{ name }} = "$&size"
let slew = ${{ name }}_tr
if ${{ name }}_tf < slew
  let slew = ${{ name }}_tf
end
set slew_{{ name }} = "$&slew"
let delay = abs(${{ name }}_cr)
if abs(${{ name }}_cf) < delay
  let delay = abs(${{ name }}_cf)
end
set delay_{{ name }} = "$&delay"
{%- endmacro %}

{#- One enable edge. The cell starts off with its output held at the
    other rail through the switch, which opens as the edge starts. #}
{% macro enable(name, point, state, window, guide, mid) %}
destroy all
{{ times(window, point.lower, point.span, guide) }}
let t_release  = t_edge - 1p
let t_open     = t_edge - 0.5p
set t_release  = "$&t_release"
set t_open     = "$&t_open"
{{ drive(related, point, state.before, state.after) }}
alter VHOLD dc = {{ state.hold | number }}
alter @VCLOSED[pwl] = [ 0 1 $t_release 1 $t_open 0 ]
alter CLOAD c = {{ point.load | number }}p
{{ simulate() }}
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
{%- endmacro %}
