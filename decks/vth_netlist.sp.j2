* rageflop constant-current threshold of every pMOS of one written netlist, behind its own gate source
* devices cut out of {{ netlist }}
.lib "{{ models }}" {{ corner }}
.temp {{ temp }}

* bias
vsupply supply 0 dc {{ vdd }}
vgate supply gate dc 0
{% for device in devices %}

* {{ device.key }}
vdrain_{{ device.name }} {{ device.drain }} 0 dc {{ drain }}
{{ device.source }}
{{ device.device }}
{% endfor %}

.control
set num_threads=1
set numdgt=12

* drain current targets
{% for device in devices %}
let target_{{ device.name }} = {{ device.target }}
{% endfor %}
{% for state in ("written", "zero") %}

{% if state == "written" %}
* thresholds with every gate source at its written value
{% else %}
* thresholds with every gate source at 0
foreach device {{ devices | map(attribute="name") | join(" ") }}
  alter vshift_{$device} dc = 0
end
{% endif %}
* Each device has its own drain source and gate source, so one sweep serves all of them. A measure
* gets a name per device, so that a failed one cannot leave an earlier device's value behind.
dc vgate 0 {{ stop }} {{ step }}
foreach device {{ devices | map(attribute="name") | join(" ") }}
  let ratio = vdrain_{$device}#branch / target_{$device}
  meas dc vth_{$device}_{{ state }} when ratio = 1 rise = 1
  let shift_{$device}_{{ state }} = @vshift_{$device}[dc]
  print vth_{$device}_{{ state }}
  print shift_{$device}_{{ state }}
end
destroy all
{% endfor %}
quit
.endc
.end
