{% extends "bench.sp.j2" %}
{% from "probe.sp.j2" import probe %}
{% block control %}

* probe state, made before the first analysis so that destroy all keeps it
{% for name in time_names %}
let {{ name }} = 0
{% endfor %}
let x = 0
let captured = 0
let delay = 0
{% for point in points %}

* {{ point.name }}: {{ point.label }}
{% for pin, pwl in point.fixed_pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for pin, load in point.loads.items() %}
alter cload_{{ pin }} c = {{ load }}
{% endfor %}
{% for offset in point.offsets %}
let x = {{ offset }}
{{ probe(point) }}
echo "{{ point.name }}.o{{ loop.index0 }}.captured = $&captured"
echo "{{ point.name }}.o{{ loop.index0 }}.delay = $&delay"
{% endfor %}
{% endfor %}
{% endblock %}
