{% extends "bench.sp.j2" %}
{% block sources %}
* a time point at every integration bound
vmarks marks 0 pwl(0 0 1 0)
{% endblock %}
{% block control %}
{% for point in points %}

* {{ point.name }}
{% for pin, pwl in point.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter @vmarks[pwl] = [ {{ point.marks }} ]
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
