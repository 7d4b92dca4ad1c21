{# One transient of a laid-out probe's history: the floating node's level just after its switch opens
   and at the first measured edge #}
{% extends "bench.sp.j2" %}
{% from "probe.sp.j2" import history_switches %}
{% block sources %}
{{ history_switches(points) }}
{% endblock %}
{% block control %}
{% set point = points[0] %}
{% for variant in point.variants %}
{% for pin, pwl in variant.fixed_pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for source, node, rail in point.history_sources %}
alter @v{{ source }}[pwl] = [ {{ variant.history.get(source, "0 0 1 0") }} ]
{% endfor %}
alter @v{{ point.data_pin }}[pwl] = [ {{ variant.data_pwl.split(" $&")[0] }} ]
option {{ point.options }}
tran 1e-12 {{ opened }} 0 5e-12
meas tran held find v(xdut.{{ node }}) at={{ held }}
meas tran opened find v(xdut.{{ node }}) at={{ opened }}
echo "{{ variant.key }}.held = $&held"
echo "{{ variant.key }}.opened = $&opened"
destroy all
{% endfor %}
{% endblock %}
