{# The pass criterion of one probe of one stored value: vstate 1 passed, 2 captured late or a still output
   pulsed and came back, 3 failed with nothing to steer by; vg is the probe's distance past its limit,
   at most 0 for a pass #}
{% macro judge(point, index) %}
{% set criterion = point.variants[index].criterion %}
{% if criterion == "capture" %}
let vstate = 3
let vg = 0
if captured = 1
  let vg = delay - limit_{{ index }}
  let vstate = 2
  if vg <= 0
    let vstate = 1
  end
end
{% else %}
let vg = excursion - {{ point.still_limit }}
let vstate = 3
if back = 1
  let vstate = 2
end
if vg < 0
  let vstate = 1
end
{% endif %}
{% endmacro %}
