* rageflop {{ bench }} bench: {{ cell }} at {{ corner }}
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

xdut {{ dut_nodes }} {{ cell }}
vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
{% for pin in outputs %}
cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}
{% block sources %}{% endblock %}

.control
set num_threads=1

* shift set
{% for line in alters %}
{{ line }}
{% endfor %}
{% block control %}{% endblock %}
quit
.endc
.end
