* rageflop path bench: {{ design }} at {{ corner }}, {{ launch }} to {{ capture }}
.lib "{{ models }}" tt
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.option {{ options }}

vvpwr vpwr 0 {{ vdd }}
vvpb vpb 0 {{ vdd }}
vvgnd vgnd 0 0
vvnb vnb 0 0

* mapped cells
{% for instance in instances %}
{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}

* ports
{% for source in sources %}
{{ source.name }} {{ source.node }} 0 pwl({{ source.pwl }})
{% endfor %}
{% for load in loads %}
{{ load.name }} {{ load.node }} 0 {{ load.value }}
{% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ max_step }}
meas tran t_clock when v({{ clock }})={{ clock_level }} rise=1 from={{ start }}
meas tran t_data when v({{ data }})={{ data_level }} {{ edge }}=1 from={{ start }} to={{ stop }}
let arrival = t_data - t_clock
echo "path.arrival = $&arrival"
quit
.endc
.end
