* still-output probe of a laid-out cell point: every input source drives a resistor, vq draws the output
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
r{{ pin }} {{ pin }} 0 1k
{% endfor %}
vq q 0 pwl(0 0 1 0)
rq q 0 1k

.control
{% block control %}{% endblock %}
quit
.endc
.end
