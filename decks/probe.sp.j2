{# One probe of a constraint search at offset x for one stored value: a capture sets captured and, after
   a capture, delay; a still output sets excursion, and back where it is at its stored level at the end.
   A still window starts at the point's window start, or at the variant's window_from, an expression in x #}
{% macro probe(point, variant) %}
{% for line in point.data_lets %}
{{ line }}
{% endfor %}
{% for pin, pwl in variant.fixed_pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for source, node, rail in point.history_sources | default([]) %}
alter @v{{ source }}[pwl] = [ {{ (variant.history | default({})).get(source, "0 0 1 0") }} ]
{% endfor %}
alter @v{{ point.data_pin }}[pwl] = [ {{ variant.data_pwl }} ]
option {{ point.options }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% if variant.criterion == "capture" %}
meas tran output_end find v({{ point.output }}) at={{ point.end }}
let captured = 0
let delay = 0
if output_end {{ variant.captured_test }}
  let captured = 1
  meas tran output_mid when v({{ point.output }})={{ variant.mid }} {{ variant.direction }}=1 from={{ point.delay_from }}
  let delay = output_mid - {{ point.reference }}
end
{% else %}
meas tran output_end find v({{ point.output }}) at={{ point.end }}
{% if variant.window_from is defined %}
let window_from = {{ variant.window_from }}
meas tran output_peak {{ variant.peak }} v({{ point.output }}) from=$&window_from to={{ point.end }}
{% else %}
meas tran output_peak {{ variant.peak }} v({{ point.output }}) from={{ point.window_start }} to={{ point.end }}
{% endif %}
let excursion = {{ variant.excursion }}
let back = 0
if output_end {{ variant.back_test }}
  let back = 1
end
{% endif %}
destroy all
{% endmacro %}

{# The switches that start floating nodes at a rail, every one open unless a probe's history closes
   it. Each point lists every switch of its deck. Off, a switch leaks at most 2 fA. #}
{% macro history_switches(points) %}
{% if points and points[0].history_sources %}
{% for source, node, rail in points[0].history_sources %}
v{{ source }} {{ source }} 0 pwl(0 0 1 0)
s{{ source }} xdut.{{ node }} {{ rail }} {{ source }} 0 history_switch
{% endfor %}
.model history_switch sw vt=0.9 vh=-0.2 ron=100 roff=1e15
{% endif %}
{% endmacro %}
