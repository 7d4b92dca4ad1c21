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

* path stages, from the clock port to the capturing pin
{% for instance in instances %}
{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}

* fan-out of every path net, the other inputs held
{% for instance in loads %}
{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}

* clock port, launching data and port loads
{% for source in sources %}
{{ source.name }} {{ source.node }} 0 pwl({{ source.pwl }})
{% endfor %}
{% for capacitor in capacitors %}
{{ capacitor.name }} {{ capacitor.node }} 0 {{ capacitor.value }}
{% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ max_step }}
meas tran t_clock when v({{ clock }})={{ clock_level }} rise=1 from={{ start }}
echo "path.clock.time = $&t_clock"
{% for stage in stages %}
meas tran {{ stage.name }}_before find v({{ stage.node }}) at={{ start }}
meas tran {{ stage.name }}_after find v({{ stage.node }}) at={{ stop }}
echo "path.{{ stage.name }}.before = $&{{ stage.name }}_before"
echo "path.{{ stage.name }}.after = $&{{ stage.name }}_after"
{% if stage.edge == "rise" %}
if {{ stage.name }}_before < {{ stage.level }} and {{ stage.name }}_after > {{ stage.level }}
{% else %}
if {{ stage.name }}_before > {{ stage.level }} and {{ stage.name }}_after < {{ stage.level }}
{% endif %}
  meas tran {{ stage.name }}_time when v({{ stage.node }})={{ stage.level }} {{ stage.edge }}=1 from={{ start }}
  echo "path.{{ stage.name }}.time = $&{{ stage.name }}_time"
end
{% endfor %}
quit
.endc
.end
