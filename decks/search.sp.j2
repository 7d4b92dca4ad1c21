{% extends "bench.sp.j2" %}
{% from "probe.sp.j2" import probe, history_switches %}
{% from "judge.sp.j2" import judge %}
{% block sources %}
{{ history_switches(points) }}
{% endblock %}
{% block control %}

* search state; every vector is made here, before the first analysis, so that destroy all keeps it
{% for name in time_names %}
let {{ name }} = 0
{% endfor %}
let x = 0
let captured = 0
let delay = 0
let excursion = 0
let back = 0
{% for index in range(variant_count) %}
let relaxed_{{ index }} = 0
let limit_{{ index }} = 0
let run_{{ index }} = 0
{% endfor %}
let verify = 0
let leg = 0
let active = -1
let lead_rise = -1
let lead_fall = -1
let worst = -1
let worst_g = 0
let ranked = 0
let vstate = 0
let vg = 0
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
let state = 0
let last_state = 0
let last_x = 0
let last_g = 0
let moved = 0
let estimate = 0
let x_next = 0
{% for point in points %}
{# A point that mixes a capture and a still output has no common measure of distance from the limit,
   so it is closed by bisection, without secant steps #}
{% set steered = point.variants | map(attribute="criterion") | unique | list | length == 1 %}

* {{ point.name }}: {{ point.label }}
{% for pin, load in point.loads.items() %}
alter cload_{{ pin }} c = {{ load }}
{% endfor %}
{% if point.variants | selectattr("criterion", "equalto", "capture") | list %}
let x = {{ point.relaxed_x }}
{% for variant in point.variants %}
{% if variant.criterion == "capture" and "relaxed_from" not in variant %}
{{ probe(point, variant) }}
if captured = 0
  echo "search error: {{ point.label }}{{ variant.label }}: no capture at the relaxed offset {{ point.relaxed_x }} s"
  quit
end
let relaxed_{{ loop.index0 }} = delay
let limit_{{ loop.index0 }} = delay * {{ 1 + pushout }}
echo "{{ point.name }}.relaxed_{{ variant.key }} = $&relaxed_{{ loop.index0 }}"
{% endif %}
{% endfor %}
{% if not (point.variants | selectattr("forced", "defined") | selectattr("forced")
           | rejectattr("relaxed_from", "defined") | list) %}
* a history of the floating nodes keeps the relaxed delay of the probe that it starts from
{% endif %}
{% for variant in point.variants %}
{% if variant.criterion == "capture" and "relaxed_from" in variant %}
let limit_{{ loop.index0 }} = limit_{{ variant.relaxed_from }}
{% endif %}
{% endfor %}
{% endif %}

{% set forced = point.variants | selectattr("forced", "defined") | selectattr("forced") | list %}
{% if forced %}
* A point with histories is searched with the probe that decided the last point of its edge (at
* first, with the probes from the layout's own history), and its closed bracket is probed again at
* the passing end with every probe. Where one fails there, the search goes on upwards with the
* probe that failed worst.
let active = lead_{{ point.edge }}
{% endif %}
{% for variant in point.variants %}
let run_{{ loop.index0 }} = {{ 0 if variant.get("forced") else 1 }}
{% if forced %}
if active > -1
  let run_{{ loop.index0 }} = 0
end
if active = {{ loop.index0 }}
  let run_{{ loop.index0 }} = 1
end
{% endif %}
{% endfor %}
let verify = 0
let leg = 0
let center = {{ point.center }}
let step = {{ point.half_width }}
let high_ok = 0
let low_ok = 0
let probes = 0
let done = 0
let moved = 0
let last_state = 0
let x = center + step
if x > {{ point.x_max }}
  let x = {{ point.x_max }}
end
if x < {{ point.x_min }}
  let x = {{ point.x_min }}
end
while done = 0
  * every stored value is probed, and the worst of them counts
  let state = 0
  let g = -1e30
  let worst = -1
  let worst_g = -1e30
{% for variant in point.variants %}
  * a check probes what has not passed at this offset already
  if (run_{{ loop.index0 }} = 1 & verify = 0) | (run_{{ loop.index0 }} = 0 & verify = 1)
    {{ probe(point, variant) | indent(4) }}
    {{ judge(point, loop.index0) | indent(4) }}
    if vstate > state
      let state = vstate
    end
    if vstate < 3 & vg > g
      let g = vg
    end
{% if forced %}
    * the probe that fails worst; one that does not capture ranks first
    let ranked = vg
    if vstate = 3
      let ranked = 1e30
    end
    if vstate > 1 & ranked > worst_g
      let worst = {{ loop.index0 }}
      let worst_g = ranked
    end
{% endif %}
  end
{% endfor %}
  let probes = probes + 1
  let leg = leg + 1
  * A search that a check sends on upwards starts a leg of its own. Each probe can send it on once
  * at most, because its boundary lies below the offset where its own leg closed.
  if leg > {{ max_probes }} | probes > {{ max_probes * (point.variants | length + 1) }}
    echo "search error: {{ point.label }}: no result in {{ max_probes }} probes"
    quit
  end
  let passed = 0
  if state = 1
    let passed = 1
  end
  if passed = 1
    let high = x
    let g_high = g
    let high_ok = 1
  else
    let low = x
    let g_low = g
    let low_ok = 1
    if state = 2
      let low_ok = 2
    end
  end
{% if forced %}
  if verify = 1
    let verify = 0
    let leg = leg - 1
    if passed = 1
      let done = 1
      let lead_{{ point.edge }} = active
    else
      let active = worst
      let leg = 0
      let high_ok = 0
      let step = {{ point.half_width }} / 2
      let last_state = 0
      let moved = 0
{% for variant in point.variants %}
      let run_{{ loop.index0 }} = 0
{% endfor %}
{% for variant in point.variants %}
      if worst = {{ loop.index0 }}
        let run_{{ loop.index0 }} = 1
      end
{% endfor %}
    end
  end
{% endif %}

  if high_ok = 0
    if low >= {{ point.x_max }}
      echo "search error: {{ point.label }}: bracket not verified, no pass up to {{ point.x_max }} s"
      quit
    end
    let step = step * 2
    let x_next = low + step
{% if steered %}
    * two late captures in a row: their secant, where it falls short of the doubled step
    if state = 2 & last_state = 2 & g < last_g
      let estimate = x - g * (x - last_x) / (g - last_g)
      if estimate > low & estimate < x_next
        let x_next = estimate + {{ margin }}
        if x_next < low + {{ resolution }}
          let x_next = low + {{ resolution }}
        end
      end
    end
{% endif %}
    if x_next > {{ point.x_max }}
      let x_next = {{ point.x_max }}
    end
  else
    if low_ok = 0
      if high <= {{ point.x_min }}
{% if point.floor %}
        * the shortest full-swing pulse passes, and it is the result
        let done = 1
{% else %}
        echo "search error: {{ point.label }}: bracket not verified, no failure down to {{ point.x_min }} s"
        quit
{% endif %}
      end
      if probes > 1
        let step = step * 2
      end
      let x_next = high - 2 * step
{% if steered %}
      * two passes in a row: their secant, where it falls short of the doubled step
      if state = 1 & last_state = 1 & g > last_g
        let estimate = x - g * (x - last_x) / (g - last_g)
        if estimate < high & estimate > x_next
          let x_next = estimate - {{ margin }}
          if x_next > high - {{ resolution }}
            let x_next = high - {{ resolution }}
          end
        end
      end
{% endif %}
      if x_next < {{ point.x_min }}
        let x_next = {{ point.x_min }}
      end
    else
      if high - low <= {{ resolution }}
{% if forced %}
        if done = 0
          let verify = 1
          let x_next = high
        end
{% else %}
        let done = 1
{% endif %}
      else
{% if steered %}
        * An end kept for a second time running counts at half its g (the Illinois rule), so that
        * secant steps on a convex curve do not creep along one end.
        if moved = passed + 1 & low_ok = 2
          if passed = 1
            let g_low = g_low / 2
          else
            let g_high = g_high / 2
          end
        end
        let moved = passed + 1
{% endif %}
        let estimate = (low + high) / 2
{% if steered %}
        if low_ok = 2
          let estimate = high - g_high * (high - low) / (g_high - g_low)
        end
{% endif %}
        * the next probe sits just beside the estimate, on the side that the last probe did not move
        if passed = 1
          let x_next = estimate - {{ margin }}
        else
          let x_next = estimate + {{ margin }}
        end
        if x_next < low + {{ resolution }} / 4
          let x_next = low + {{ resolution }} / 4
        end
        if x_next > high - {{ resolution }} / 4
          let x_next = high - {{ resolution }} / 4
        end
      end
    end
  end
  let last_x = x
  let last_g = g
  let last_state = state
  let x = x_next
end
let {{ point.store }} = high
echo "{{ point.name }}.value = $&high"
echo "{{ point.name }}.probes = $&probes"
{% endfor %}
{% endblock %}
