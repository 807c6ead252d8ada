* ----------------------------------------------------------------------
* design.sp
* One path through the whole mapped design
* ----------------------------------------------------------------------
* {{ title }} at {{ corner.name }}, run {{ run }}

.lib cornerMOSlv.lib {{ corner.models }}
.include {{ netlist }}
.temp {{ corner.temp }}
{% if fallback %}
.option method=gear
{% endif %}

* ---- supplies
VDD VDD 0 {{ vdd }}
VSS VSS 0 0

* ---- start: {{ start.port }} {{ start.edge }}s, an ideal ramp from the operating point
VSTART {{ start.node }} 0 PWL(0 {{ start.before | number }} {{ t_start | number }} {{ start.before | number }} {{ t_end | number }} {{ start.after | number }})

* ---- every other input held
{% for port in held %}
VHELD{{ loop.index }} {{ port.node }} 0 DC {{ port.level | number }}
{% endfor %}

* ---- every cell of the design
{% for instance in instances %}
X{{ instance.name }} {{ instance.ports | join(' ') }} {{ instance.cell }}
{% endfor %}

* ---- output ports, the sdc's load
{% for port in outputs %}
CPORT{{ loop.index }} {{ port.node }} 0 {{ load | number }}p
{% endfor %}

.control
set num_threads=1
destroy all
echo "@point path"
tran {{ step | number }} {{ t_stop | number }} 0 {{ step | number }}
echo "@span {{ t_stop | number }}"
echo "@plot $curplot"
let reached = time[length(time) - 1] - {{ t_stop | number }} * 0.999999
echo "@reached $&reached"
meas tran path_delay trig v({{ start.node }}) val={{ mid | number }} {{ start.edge }}=1 targ v({{ end.node }}) val={{ mid | number }} {{ end.edge }}=1
meas tran path_first find v({{ end.node }}) at={{ t_start | number }}
meas tran path_last find v({{ end.node }}) at={{ t_check | number }}
echo "@done path"
.endc
.end
