{% extends "bench.sp.j2" %}
{% from "probe.sp.j2" import probe %}
{% block control %}

* search state; every vector is made here, before the first analysis, so that destroy all keeps it
{% for name in time_names %}
let {{ name }} = 0
{% endfor %}
let x = 0
let captured = 0
let delay = 0
let relaxed = 0
let limit = 0
let center = 0
let step = 0
let high = 0
let low = 0
let high_ok = 0
let low_ok = 0
let g = 0
let g_high = 0
let g_low = 0
let passed = 0
let probes = 0
let done = 0
let secant = 0
{% for point in points %}

* {{ point.name }}: {{ point.label }}
{% for pin, pwl in point.fixed_pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for pin, load in point.loads.items() %}
alter cload_{{ pin }} c = {{ load }}
{% endfor %}
let x = {{ point.relaxed_x }}
{{ probe(point) }}
if captured = 0
  echo "search error: {{ point.label }}: no capture at the relaxed offset {{ point.relaxed_x }} s"
  quit
end
let relaxed = delay
let limit = relaxed * {{ 1 + pushout }}
echo "{{ point.name }}.relaxed = $&relaxed"

let center = {{ point.center }}
let step = {{ point.half_width }}
let high_ok = 0
let low_ok = 0
let probes = 0
let done = 0
let secant = 0
let x = center + step
if x > {{ point.x_max }}
  let x = {{ point.x_max }}
end
while done = 0
  {{ probe(point) | indent(2) }}
  let probes = probes + 1
  if probes > {{ max_probes }}
    echo "search error: {{ point.label }}: no result in {{ max_probes }} probes"
    quit
  end
  let passed = 0
  let g = 0
  if captured = 1
    let g = delay - limit
    if g <= 0
      let passed = 1
    end
  end
  if passed = 1
    let high = x
    let g_high = g
    let high_ok = 1
  else
    let low = x
    let g_low = g
    let low_ok = captured + 1
  end

  if high_ok = 0
    if low >= {{ point.x_max }}
      echo "search error: {{ point.label }}: bracket not verified, no pass up to {{ point.x_max }} s"
      quit
    end
    let step = step * 2
    let x = low + step
    if x > {{ point.x_max }}
      let x = {{ point.x_max }}
    end
  else
    if low_ok = 0
      if high <= {{ point.x_min }}
        echo "search error: {{ point.label }}: bracket not verified, no failure down to {{ point.x_min }} s"
        quit
      end
      if probes > 1
        let step = step * 2
      end
      let x = high - 2 * step
      if x < {{ point.x_min }}
        let x = {{ point.x_min }}
      end
    else
      if high - low <= {{ resolution }}
        let done = 1
      else
        let x = (low + high) / 2
        * secant and bisection steps alternate: delay against offset is convex, so secant
        * steps alone can creep along one end of the bracket
        let secant = 1 - secant
        if secant = 1 & low_ok = 2 & g_low > g_high
          let x = high - g_high * (high - low) / (g_high - g_low)
          if x < low + 0.1 * (high - low)
            let x = low + 0.1 * (high - low)
          end
          if x > high - 0.1 * (high - low)
            let x = high - 0.1 * (high - low)
          end
        end
      end
    end
  end
end
let {{ point.store }} = high
echo "{{ point.name }}.value = $&high"
echo "{{ point.name }}.probes = $&probes"
{% endfor %}
{% endblock %}
