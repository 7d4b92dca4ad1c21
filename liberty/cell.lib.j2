{% macro table(t, indent) %}
{% set pad = " " * indent %}
{{ pad }}{{ t.group }} ("{{ t.template }}") {
{% for index in t.indexes %}
{{ pad }}    index_{{ loop.index }} ("{{ index }}");
{% endfor %}
{{ pad }}    values ({% for row in t.rows %}"{{ row }}"{% if not loop.last %}, \
{{ pad }}            {% endif %}{% endfor %});
{{ pad }}}
{%- endmacro %}
    cell ("{{ cell.name }}") {
        area : {{ cell.area }};
{% if cell.clock_gating %}
        clock_gating_integrated_cell : "{{ cell.clock_gating }}";
{% endif %}
        cell_leakage_power : {{ cell.cell_leakage }};
{% for entry in cell.leakage %}
        leakage_power () {
{% if entry.when %}
            when : "{{ entry.when }}";
{% endif %}
            value : {{ entry.value }};
        }
{% endfor %}
{% for pg in cell.pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.pg_type }}";
            voltage_name : "{{ pg.name }}";
{% if pg.related_bias_pin %}
            related_bias_pin : "{{ pg.related_bias_pin }}";
{% endif %}
{% if pg.physical_connection %}
            physical_connection : "{{ pg.physical_connection }}";
{% endif %}
        }
{% endfor %}
{% if cell.state %}
        {{ cell.state.kind }} ("{{ cell.state.names[0] }}", "{{ cell.state.names[1] }}") {
{% for key, value in cell.state.attributes %}
            {{ key }} : "{{ value }}";
{% endfor %}
        }
{% endif %}
{% for pin in cell.pins %}
        pin ("{{ pin.name }}") {
            direction : "{{ pin.direction }}";
{% for key, value in pin.attributes %}
            {{ key }} : {{ value }};
{% endfor %}
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% if pin.direction == "output" %}
            power_down_function : "(!VPWR + VGND)";
{% endif %}
{% for power in pin.internal_power %}
            internal_power () {
{% if power.related_pin %}
                related_pin : "{{ power.related_pin }}";
{% endif %}
{% if power.when %}
                when : "{{ power.when }}";
{% endif %}
{% for t in power.tables %}
{{ table(t, 16) }}
{% endfor %}
            }
{% endfor %}
{% for arc in pin.timing %}
            timing () {
                related_pin : "{{ arc.related_pin }}";
                timing_type : "{{ arc.timing_type }}";
{% if arc.timing_sense %}
                timing_sense : "{{ arc.timing_sense }}";
{% endif %}
{% if arc.when %}
                when : "{{ arc.when }}";
{% endif %}
{% if arc.related_output_pin %}
                related_output_pin : "{{ arc.related_output_pin }}";
{% endif %}
{% for t in arc.tables %}
{{ table(t, 16) }}
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
{% if cell.statetable %}
        statetable ("{{ cell.statetable.inputs }}", "{{ cell.statetable.internal }}") {
            table : "{{ cell.statetable.table }}";
        }
{% endif %}
{% if cell.test_cell %}
        test_cell () {
            {{ cell.test_cell.state.kind }} ("{{ cell.test_cell.state.names[0] }}", "{{ cell.test_cell.state.names[1] }}") {
{% for key, value in cell.test_cell.state.attributes %}
                {{ key }} : "{{ value }}";
{% endfor %}
            }
{% for pin in cell.test_cell.pins %}
            pin ("{{ pin.name }}") {
                direction : "{{ pin.direction }}";
{% for key, value in pin.attributes %}
                {{ key }} : {{ value }};
{% endfor %}
            }
{% endfor %}
        }
{% endif %}
    }
