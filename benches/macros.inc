{#- Macros of the benches' decks: the rails of the design's body tie at a span held in a control
    vector, and the operating point and response at one span (written for the bench's log-log fc). -#}
{% macro rails(span) -%}
{% if tie == "centred" -%}
let r_vn = ({{ vdd_v }} - {{ span }})/2
let r_vp = ({{ vdd_v }} + {{ span }})/2
let r_vnw = {{ vdd_v }}
{%- elif tie == "fixed_well" -%}
let r_vn = 0
let r_vp = {{ span }}
let r_vnw = {{ vdd_v }}
{%- elif tie == "source" -%}
let r_vn = 0
let r_vp = {{ span }}
let r_vnw = {{ span }}
{%- elif tie == "well_knee" -%}
{#- laws.knee_well_v: vdd up to the knee, linear down to vdd - drop at vdd, then span - drop -#}
let r_vn = 0
let r_vp = {{ span }}
let r_vnw = {{ vdd_v }}
if {{ span }} gt {{ knee_span_v }}
  let r_vnw = {{ vdd_v }} - {{ knee_drop_v }}*({{ span }} - {{ knee_span_v }})/({{ vdd_v }} - {{ knee_span_v }})
end
if {{ span }} gt {{ vdd_v }}
  let r_vnw = {{ span }} - {{ knee_drop_v }}
end
{%- else -%}
{#- a tie without rails here stops the rendering (StrictUndefined) -#}
{{ rails_of_an_unknown_tie }}
{%- endif %}
{#- the vectors themselves: $& would round the rails to six digits #}
alter vvn dc = r_vn
alter vvp dc = r_vp
alter vvnw dc = r_vnw
{%- endmacro %}
{% macro point(name, span) -%}
* The operating point and the response at one span, written for the bench's log-log fc.
{{ rails(span) }}
op
let vo = v(out)
let head = v(out) - v(vn)
if v(vp) - v(out) < head
  let head = v(vp) - v(out)
end
let head_ut = head/{{ ut_v }}
let isum = abs(i(vvp)) + abs(i(vvn))
let {{ name }}_vo_v = vo
print {{ name }}_vo_v
let {{ name }}_headroom_ut = head_ut
print {{ name }}_headroom_ut
let {{ name }}_isum_a = isum
print {{ name }}_isum_a
* the n-well's junction current, out of its source
let {{ name }}_well_a = abs(i(vvnw))
print {{ name }}_well_a
destroy
ac dec {{ points_per_decade }} {{ f_start_hz }} {{ f_stop_hz }}
let mag = abs(v(out))
wrdata ac_{{ name }}.txt mag
destroy
{%- endmacro %}
