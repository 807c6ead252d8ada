* ----------------------------------------------------------------------
* driver.sp
* Output edges of a kit cell into a plain load
* ----------------------------------------------------------------------
* {{ driver.cell }} driven by a kit {{ driver.cell }} at {{ corner.name }}, run {{ run }}

.lib cornerMOSlv.lib {{ corner.models }}
.include {{ netlist }}
.temp {{ corner.temp }}
{% if fallback %}
.option method=gear
{% endif %}

* ---- supplies
VDD VDD 0 {{ vdd }}
VSS VSS 0 0

* ---- a straight ramp into the first stage, whose output drives the measured one
VIN in 0 PWL(0 0 {{ t_rise | number }} 0 {{ (t_rise + ramp) | number }} {{ vdd }} {{ t_fall | number }} {{ vdd }} {{ (t_fall + ramp) | number }} 0)
XFIRST {{ first | join(' ') }} {{ driver.cell }}
XDRIVER {{ second | join(' ') }} {{ driver.cell }}

* ---- plain load on the measured output
CLOAD out 0 1f

.control
set num_threads=1
{% for point in points %}

* ---- point {{ point.name }}: load {{ point.load | number }} pF
destroy all
alter CLOAD c = {{ point.load | number }}p
echo "@point {{ point.name }}"
tran {{ point.step | number }} {{ t_stop | number }} 0 {{ point.step | number }}
echo "@span {{ t_stop | number }}"
echo "@plot $curplot"
let reached = time[length(time) - 1] - {{ t_stop | number }} * 0.999999
echo "@reached $&reached"
{% for share in shares %}
meas tran {{ point.name }}_rise_{{ loop.index0 }} when v(out)={{ (share * vdd) | number }} rise=1 td={{ t_rise | number }}
meas tran {{ point.name }}_fall_{{ loop.index0 }} when v(out)={{ ((1 - share) * vdd) | number }} fall=1 td={{ t_fall | number }}
{% endfor %}
meas tran {{ point.name }}_first find v(out) at={{ t_rise | number }}
meas tran {{ point.name }}_high find v(out) at={{ (t_fall - 1e-12) | number }}
meas tran {{ point.name }}_last find v(out) at={{ (t_stop - 1e-12) | number }}
echo "@done {{ point.name }}"
{% endfor %}
.endc
.end
