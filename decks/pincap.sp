* ----------------------------------------------------------------------
* pincap.sp
* Pin capacitance, charge over swing
* ----------------------------------------------------------------------
* {{ cell }} at {{ corner.name }}, run {{ run }}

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

* ---- driven pins, each a ramp or a level
{% for pin in driven %}
V{{ pin }} {{ pin }} 0 PWL(0 0 1n 0)
{% endfor %}
{% if loads %}

* ---- external loads at the table centre
{% for pin, load in loads.items() %}
CLOAD_{{ pin }} {{ pin }} 0 {{ load | number }}p
{% endfor %}
{% endif %}

.control
set num_threads=1
let t_rise     = {{ start | number }}
let t_rise_end = t_rise + {{ ramp | number }}
let t_fall     = t_rise_end + {{ window | number }}
let t_fall_end = t_fall + {{ ramp | number }}
let t_stop     = t_fall_end + {{ window | number }}
let t_check    = t_fall_end + 0.999 * {{ window | number }}
* charge is integrated between quiet instants, never from a breakpoint
let t_quiet_first  = 0.5 * t_rise
let t_quiet_second = t_fall - 0.05 * {{ window | number }}
let t_step     = {{ step | number }}
{% for time in ("t_rise", "t_rise_end", "t_fall", "t_fall_end", "t_stop", "t_check", "t_step",
                "t_quiet_first", "t_quiet_second") %}
set {{ time }} = "$&{{ time }}"
{% endfor %}
{% for case in cases %}

* ---- {{ case.name }}: {{ case.pin }} with {{ case.label }}
echo "@point {{ case.name }}"
destroy all
{% for pin in driven %}
{% if pin == case.pin %}
alter @V{{ pin }}[pwl] = [ 0 0 $t_rise 0 $t_rise_end {{ vdd }} $t_fall {{ vdd }} $t_fall_end 0 ]
{% else %}
alter @V{{ pin }}[pwl] = [ 0 {{ vdd if case.levels[pin] else 0 }} 1 {{ vdd if case.levels[pin] else 0 }} ]
{% endif %}
{% endfor %}
tran $t_step $t_stop 0 $t_step
echo "@span $t_stop"
echo "@plot $curplot"
let reached = time[length(time) - 1] - $t_stop * 0.999999
echo "@reached $&reached"
meas tran {{ case.name }}_charge_rise integ i(V{{ case.pin }}) from=$t_quiet_first to=$t_quiet_second
meas tran {{ case.name }}_charge_fall integ i(V{{ case.pin }}) from=$t_quiet_second to=$t_check
{% if case.output %}
meas tran {{ case.name }}_settle_first find v({{ case.output }}) at=$t_quiet_second
meas tran {{ case.name }}_settle_last find v({{ case.output }}) at=$t_check
{% endif %}
echo "@done {{ case.name }}"
{% endfor %}
.endc
.end
