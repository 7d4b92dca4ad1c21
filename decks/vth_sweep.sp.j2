* rageflop constant-current threshold of pMOS devices behind series gate sources
.lib "{{ models }}" {{ corner }}
.temp {{ temp }}

* bias
vsupply supply 0 dc {{ vdd }}
vgate supply gate dc 0
{% for device in devices %}

* {{ device.instance }}
vdrain_{{ device.instance }} {{ device.drain }} 0 dc {{ drain }}
{{ device.source }}
{{ device.device }}
{% endfor %}

.control
set num_threads=1
set numdgt=12

* drain current targets
{% for device in devices %}
let target_{{ device.instance }} = {{ device.target }}
{% endfor %}

* threshold per device and shift
* vgate sets |Vgs| at the outer gate. The pMOS drain current enters vdrain at its positive node, which makes the branch current |Id|.
* Results go out through print because echo rounds to six digits (meas itself keeps seven).
foreach device {{ devices | map(attribute="instance") | join(" ") }}
  let index = 0
  foreach shift {{ shifts | join(" ") }}
    alter vshift_{$device} dc = $shift
    dc vgate 0 {{ stop }} {{ step }}
    let ratio = vdrain_{$device}#branch / target_{$device}
    meas dc vth when ratio = 1 rise = 1
    let vth_{$device}_s$&index = vth
    let shift_{$device}_s$&index = @vshift_{$device}[dc]
    print vth_{$device}_s$&index
    print shift_{$device}_s$&index
    let index = index + 1
    destroy all
  end
end
quit
.endc
.end
