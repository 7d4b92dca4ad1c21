{% extends "bench.sp.j2" %}
{% block control %}
set numdgt=10
{% for point in points %}

* {{ point.name }}: {{ point.when }}
{% for pin, pwl in point.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for node in nodes %}
meas tran {{ point.name }}_node{{ loop.index }} find v({{ node }}) at={{ point.stop }}
print {{ point.name }}_node{{ loop.index }}
{% endfor %}
destroy all
{% endfor %}
{% endblock %}
