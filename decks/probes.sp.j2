{% extends "bench.sp.j2" %}
{% from "probe.sp.j2" import probe, history_switches %}
{% block sources %}
{{ history_switches(points) }}
{% endblock %}
{% block control %}

* probe state, made before the first analysis so that destroy all keeps it
{% for name in time_names %}
let {{ name }} = 0
{% endfor %}
let x = 0
let captured = 0
let delay = 0
let excursion = 0
let back = 0
{% for point in points %}

* {{ point.name }}: {{ point.label }}
{% for pin, load in point.loads.items() %}
alter cload_{{ pin }} c = {{ load }}
{% endfor %}
{% for offset in point.offsets %}
{% set index = loop.index0 %}
let x = {{ offset }}
{% for variant in point.variants %}
{{ probe(point, variant) }}
{% if variant.criterion == "capture" %}
echo "{{ point.name }}.o{{ index }}.{{ variant.key }}.captured = $&captured"
echo "{{ point.name }}.o{{ index }}.{{ variant.key }}.delay = $&delay"
{% else %}
echo "{{ point.name }}.o{{ index }}.{{ variant.key }}.excursion = $&excursion"
{% endif %}
{% endfor %}
{% endfor %}
{% endfor %}
{% endblock %}
