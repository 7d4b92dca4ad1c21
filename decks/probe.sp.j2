{# One probe of a constraint search at data offset x: sets captured and, after a capture, delay #}
{% macro probe(point) %}
{% for line in point.data_lets %}
{{ line }}
{% endfor %}
alter @v{{ point.data_pin }}[pwl] = [ {{ point.data_pwl }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
meas tran output_end find v({{ point.output }}) at={{ point.end }}
let captured = 0
let delay = 0
if output_end {{ point.captured_test }}
  let captured = 1
  meas tran output_mid when v({{ point.output }})={{ point.mid }} {{ point.direction }}=1 from={{ point.clock_start }}
  let delay = output_mid - {{ point.clock_time }}
end
destroy all
{% endmacro %}
