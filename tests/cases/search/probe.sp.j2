{# Stands in for the transient probe: Q is captured above the cliff, with a delay that grows as 1/(x - cliff) #}
{% macro probe(point) %}
let captured = 0
let delay = 0
if x > {{ point.cliff }}
  let captured = 1
  let delay = {{ point.relaxed_delay }} + {{ point.scale }} / (x - {{ point.cliff }})
end
{% endmacro %}
