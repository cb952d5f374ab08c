{#- The benches' search, in the deck's .control script: the floor span by bisection on headroom, then
    the span whose fc is the read fc by bisection in span, each at most `steps` steps (architecture,
    section 4). It leaves floor_v and span1k in the const plot. -#}
{% import "macros.inc" as m with context %}
setplot const
let lo = {{ span_min_v }}
let hi = {{ span_max_v }}
let mid = 0
let step = 0
let head = 0
let head_ut = 0
let floor_v = 0
let lo1k = 0
let hi1k = 0
let above = 0
* The floor: the smallest span with {{ headroom_ut }} Ut of headroom on each device, by bisection ({{ steps }} steps).
{{ m.rails("const.hi") }}
op
let head = v(out) - v(vn)
if v(vp) - v(out) < head
  let head = v(vp) - v(out)
end
let const.head_ut = head/{{ ut_v }}
destroy
if head_ut < {{ headroom_ut }}
  echo "note: no span up to {{ span_max_v }} V gives {{ headroom_ut }} Ut of headroom; the floor is read at {{ span_max_v }} V"
  let floor_v = hi
else
  while step < {{ steps }}
    let mid = (lo + hi)/2
    {{ m.rails("const.mid") | indent(4) }}
    op
    let head = v(out) - v(vn)
    if v(vp) - v(out) < head
      let head = v(vp) - v(out)
    end
    if head/{{ ut_v }} >= {{ headroom_ut }}
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.step = const.step + 1
    destroy
  end
  let floor_v = hi
end
let floor_span_v = floor_v
print floor_span_v
* The 1 kHz span: |v(out)| at 1 kHz against its 1 mHz value, by bisection in span ({{ steps }} steps) from the floor up.
{{ m.rails("const.floor_v") }}
ac dec 1 {{ f_start_hz }} {{ read_fc_hz }}
let mag = abs(v(out))
if mag[length(mag) - 1] >= mag[0]/sqrt(2)
  let const.above = 1
end
destroy
let lo1k = floor_v
let hi1k = {{ span_max_v }}
let step = 0
if above > 0
  echo "note: the floor's fc lies above {{ read_fc_hz }} Hz; rows 2 to 5 are read at the floor span"
  let hi1k = floor_v
else
  {{ m.rails("const.hi1k") | indent(2) }}
  ac dec 1 {{ f_start_hz }} {{ read_fc_hz }}
  let mag = abs(v(out))
  if mag[length(mag) - 1] < mag[0]/sqrt(2)
    let const.above = 2
  end
  destroy
  if above > 1
    echo "note: {{ read_fc_hz }} Hz is not reached by {{ span_max_v }} V; rows 2 to 5 are read at {{ span_max_v }} V"
  else
    while step < {{ steps }}
      let mid = (lo1k + hi1k)/2
      {{ m.rails("const.mid") | indent(6) }}
      ac dec 1 {{ f_start_hz }} {{ read_fc_hz }}
      let mag = abs(v(out))
      if mag[length(mag) - 1] < mag[0]/sqrt(2)
        let const.lo1k = const.mid
      else
        let const.hi1k = const.mid
      end
      let const.step = const.step + 1
      destroy
    end
  end
end
let span1k = hi1k
let span_1khz_v = span1k
print span_1khz_v
