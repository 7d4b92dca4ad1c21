* rageflop stress transient: {{ cell }}, {{ segments | length }} segments of {{ cycles }} cycles of {{ period }} ns, each after {{ startup }} start-up cycles
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

xdut {{ dut_nodes }} {{ cell }}
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
{% for pin, volts in fixed %}
v{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
{% if clock %}
v{{ clock.pin }} {{ clock.pin }} 0 pwl(
{% for line in clock.lines %}
+ {{ line }}
{% endfor %}
+ )
{% endif %}
{% for pin in data %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
{% for pin in outputs %}
cload_{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
set numdgt=10
save {{ saved | join(" ") }}

* A pMOS is stressed while either channel terminal is more than VDD/2 above its gate.
{% for device in devices %}
* {{ device.name }} is {{ device.key }}
{% endfor %}
{% for segment in segments %}

* segment {{ segment.name }}
{% for pin, values in segment.pwl %}
alter @v{{ pin }}[pwl] = [ {{ values }} ]
let {{ segment.name }}_points_{{ pin }} = length(@v{{ pin }}[pwl])
print {{ segment.name }}_points_{{ pin }}
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ step }}
{% for device in devices %}
let stressed = ((v({{ device.source }}) - v({{ device.gate }})) gt {{ half }}) or ((v({{ device.drain }}) - v({{ device.gate }})) gt {{ half }})
meas tran {{ segment.name }}_{{ device.name }} integ stressed from={{ start }} to={{ stop }}
print {{ segment.name }}_{{ device.name }}
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
