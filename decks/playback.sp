* ----------------------------------------------------------------------
* playback.sp
* Verilog model beside the cell netlist, one delay
* ----------------------------------------------------------------------
* {{ cell }} {{ label }} {{ transition }} at {{ corner.name }}, run {{ run }}
* {{ state }}, load {{ load | number }} pF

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
* The edge has a corner at its 50 % point, so a time point falls on it.
V{{ related }} {{ related }} 0 PWL({% for time, level in edge_points %} {{ time | time }} {{ level | number }}{% endfor %} )
{% for pin, level in side.items() %}
V{{ pin }} {{ pin }} 0 DC {{ level | number }}
{% endfor %}

* ---- time points next to the model's input and expected output events
VMARKS marks 0 PWL( 0 0{% for time in marks %} {{ time | time }} 0{% endfor %} {{ stop | time }} 0 )

{% if held %}
* ---- output held at the other rail by a second driver on the bus
* An ideal source takes the cell's whole current, so no load enters.
VHOLD {{ output }} 0 DC {{ held.level | number }}
{% else %}
* ---- external load
CLOAD {{ output }} 0 {{ load | number }}p
{% endif %}
{% if hold %}

* ---- hold of the floating output at the other rail, as another driver on the bus
VHOLD hold 0 DC {{ hold.level | number }}
VCLOSED closed 0 PWL({% for time, level in hold.switch %} {{ time | time }} {{ level }}{% endfor %} )
SHOLD {{ output }} hold closed 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% endif %}

* ---- model under Icarus, fed from the same input nodes
* Both thresholds of the input bridge lie just past 50 % on the measured
* edge's side, so the bridge changes on the time point of the edge's corner.
.model playback_in adc_bridge(in_low={{ threshold | number }} in_high={{ threshold | number }}
+ rise_delay={{ bridge.input | time }} fall_delay={{ bridge.input | time }})
.model playback_out dac_bridge(out_low=0 out_high={{ vdd }} out_undef={{ mid | number }}
+ t_rise={{ bridge.ramp | time }} t_fall={{ bridge.ramp | time }})
.model playback_model d_cosim simulation="{{ simulation }}" sim_args=["{{ vvp }}"] delay={{ bridge.cosim | time }}
AINPUTS [ {{ inputs | join(' ') }} ] [ {% for pin in inputs %}digital_{{ pin }} {% endfor %}] playback_in
AMODEL [ {% for pin in inputs %}digital_{{ pin }} {% endfor %}] [ {% for node in outputs %}digital_{{ node }} {% endfor %}] playback_model
AOUTPUTS [ {% for node in outputs %}digital_{{ node }} {% endfor %}] [ {% for node in outputs %}model_{{ node }} {% endfor %}] playback_out

.control
set num_threads=1
destroy all
echo "@point {{ point }}"
tran {{ step | time }} {{ stop | time }} 0 {{ step | time }}
echo "@span {{ stop | time }}"
echo "@plot $curplot"
let reached = time[length(time) - 1] - {{ stop | time }} * 0.999999
echo "@reached $&reached"
meas tran {{ point }}_input when v({{ related }})={{ mid | number }} {{ edge }}=1 td={{ start | time }}
{% if held %}
* the cell's event is its release: the current into the held output falls to the share
meas tran {{ point }}_before find i(VHOLD) at={{ start | time }}
let release = abs(i(VHOLD))
let target  = {{ held.share | number }} * abs({{ point }}_before)
set target  = "$&target"
meas tran {{ point }}_cell when release=$target fall=1 td={{ start | time }}
meas tran {{ point }}_after find release at={{ cell_check | time }}
{% else %}
meas tran {{ point }}_cell when v({{ target }})={{ mid | number }} {{ target_edge }}=1 td={{ start | time }}
meas tran {{ point }}_cell_end find v({{ target }}) at={{ cell_check | time }}
{% endif %}
meas tran {{ point }}_echo when v(model_{{ echo }})={{ mid | number }} {{ edge }}=1 td={{ model_start | time }}
meas tran {{ point }}_model when v(model_{{ event }})={{ mid | number }} {{ event_edge }}=1 td={{ model_start | time }}
meas tran {{ point }}_model_end find v(model_{{ event }}) at={{ model_check | time }}
{% if data %}
meas tran {{ point }}_data_end find v(model_{{ data }}) at={{ model_check | time }}
{% endif %}
echo "@done {{ point }}"
.endc
.end
