{% extends "bench.sp.j2" %}
{% block control %}
{% for point in points %}

* {{ point.name }}
{% for pin, pwl in point.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for pin, load in point.loads.items() %}
alter cload_{{ pin }} c = {{ load }}
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for line in point.lines %}
{{ line }}
{% endfor %}
destroy all
{% endfor %}
{% endblock %}
