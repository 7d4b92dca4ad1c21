* rageflop leakage bench: {{ cell }} at {{ corner }}
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}
{% for point in points %}

* {{ point.name }}: {{ point.when }}
x{{ point.name }} {{ point.nodes }} {{ cell }}
v{{ point.name }}_vpwr {{ point.name }}_vpwr 0 {{ vdd }}
v{{ point.name }}_vpb {{ point.name }}_vpb 0 {{ vdd }}
v{{ point.name }}_vgnd {{ point.name }}_vgnd 0 0
v{{ point.name }}_vnb {{ point.name }}_vnb 0 0
{% for pin, volts in point.inputs %}
v{{ point.name }}_{{ pin }} {{ point.name }}_{{ pin }} 0 {{ volts }}
{% endfor %}
{% for node, volts in point.nodeset %}
.nodeset v({{ node }})={{ volts }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
set numdgt=10

* shift set
{% for line in alters %}
{{ line }}
{% endfor %}
op
{% for point in points %}
let power_{{ point.name }} = -({% for source, volts in point.sources %}{{ volts }} * i(v{{ point.name }}_{{ source }}){{ " + " if not loop.last }}{% endfor %})
print power_{{ point.name }}
{% for pin in point.outputs %}
let level_{{ point.name }}_{{ pin }} = v({{ point.name }}_{{ pin }})
print level_{{ point.name }}_{{ pin }}
{% endfor %}
{% endfor %}
quit
.endc
.end
