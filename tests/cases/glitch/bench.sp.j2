* still-output probe on a made-up output: vq draws the output's waveform, vd stands in for the data pin
vd d 0 pwl(0 0 1 0)
vq q 0 pwl(0 0 1 0)
rq q 0 1k

.control
{% block control %}{% endblock %}
quit
.endc
.end
