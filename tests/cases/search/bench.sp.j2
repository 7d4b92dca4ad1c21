* search schedule on a made-up delay curve, without transistors
vsource a 0 1
rload a 0 1k

.control
{% block control %}{% endblock %}
quit
.endc
.end
