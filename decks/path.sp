* ----------------------------------------------------------------------
* path.sp
* One timed path, simulated whole from kit cells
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

* ---- start: {{ start.net }} {{ start.edge }}s, an ideal ramp
VSTART {{ start.node }} 0 PWL(0 {{ start.before }} {{ t_start | number }} {{ start.before }} {{ t_end | number }} {{ start.after }})

* ---- path cells, off-path inputs held
{% for stage in stages %}
* {{ stage.comment }}
{{ stage.name }} {{ stage.ports | join(' ') }} {{ stage.cell }}
{% endfor %}

* ---- fanout off the path, other inputs tied, output loaded
{% for load in loads %}
* {{ load.comment }}
{{ load.name }} {{ load.ports | join(' ') }} {{ load.cell }}
{% for node in load.outputs %}
C{{ node }} {{ node }} 0 {{ receiver | number }}p
{% endfor %}
{% endfor %}
{% if drivers %}

* ---- other drivers of a path net, turned off
{% for driver in drivers %}
* {{ driver.comment }}
{{ driver.name }} {{ driver.ports | join(' ') }} {{ driver.cell }}
{% for node in driver.outputs %}
C{{ node }} {{ node }} 0 {{ receiver | number }}p
{% endfor %}
{% endfor %}
{% endif %}
{% if ports %}

* ---- output ports, the sdc's load
{% for port in ports %}
CPORT{{ loop.index }} {{ port.node }} 0 {{ port.load | number }}p
{% endfor %}
{% endif %}
{% if holds %}

* ---- floating nets held at the rail they leave until the start ramp
* A three-state net that a path cell enables floats before it, as on a
* bus whose other driver has just let go. The switch opens as the ramp starts.
VRELEASE release 0 PWL(0 1 {{ t_start | number }} 1 {{ (t_start + 1e-12) | number }} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% for hold in holds %}
SHOLD{{ loop.index }} {{ hold.node }} {{ hold.rail }} release 0 hold_switch
{% endfor %}
{% endif %}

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
{% for net in nets %}
* {{ net.net }}
meas tran path_at_{{ net.index }} when v({{ net.node }})={{ mid | number }} {{ net.edge }}=1
meas tran path_first_{{ net.index }} find v({{ net.node }}) at={{ t_start | number }}
meas tran path_last_{{ net.index }} find v({{ net.node }}) at={{ t_check | number }}
{% endfor %}
echo "@done path"
.endc
.end
