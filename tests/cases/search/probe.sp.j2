{# Stands in for the transient probe. A capture: Q is captured above the cliff, with a delay that grows as
   1/(x - cliff). A still output: it flips below the flip offset, and above it makes a pulse whose peak
   decays exponentially with x and is back at its stored level at the end #}
{% macro probe(point, variant) %}
{% if variant.criterion == "capture" %}
let captured = 0
let delay = 0
if x > {{ variant.cliff }}
  let captured = 1
  let delay = {{ variant.relaxed_delay }} + {{ variant.scale }} / (x - {{ variant.cliff }})
end
{% else %}
let excursion = 1.8
let back = 0
if x >= {{ variant.flip }}
  let excursion = {{ variant.peak }} * exp(-(x - {{ variant.flip }}) / {{ variant.decay }})
  let back = 1
end
{% endif %}
{% endmacro %}

{# no floating-node switches in a stand-in bench #}
{% macro history_switches(points) %}
{% endmacro %}
