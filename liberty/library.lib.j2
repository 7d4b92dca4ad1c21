library ("{{ header.library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
{% for name, text in header.units.items() %}
    {{ name }} : "{{ text }}";
{% endfor %}
    capacitive_load_unit ({{ header.capacitive_load_unit[0]|num }}, "{{ header.capacitive_load_unit[1] }}");
{% for name, value in header.thresholds.items() %}
    {{ name }} : {{ value|num }};
{% endfor %}
    slew_derate_from_library : {{ header.slew_derate_from_library|num }};
    nom_process : {{ header.nom_process|num }};
    nom_temperature : {{ header.nom_temperature|num }};
    nom_voltage : {{ header.nom_voltage|num }};
{% for name, value in header.voltage_map %}
    voltage_map ("{{ name }}", {{ value|num }});
{% endfor %}
{% set conditions = header.operating_conditions %}
    operating_conditions ("{{ conditions.name }}") {
        process : {{ conditions.process|num }};
        temperature : {{ conditions.temperature|num }};
        voltage : {{ conditions.voltage|num }};
{% if conditions.tree_type %}
        tree_type : "{{ conditions.tree_type }}";
{% endif %}
    }
    default_operating_conditions : "{{ conditions.name }}";
{% for template in templates %}
    {{ template.group }} ("{{ template.name }}") {
{% for variable in template.variables %}
        variable_{{ loop.index }} : "{{ variable }}";
{% endfor %}
{% for size in template.sizes %}
        index_{{ loop.index }} ("{{ range(1, size + 1)|join(", ") }}");
{% endfor %}
    }
{% endfor %}
{% for cell in cells %}

{{ cell }}
{% endfor %}
}
