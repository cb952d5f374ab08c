* Tuning by bisection on the schematic: {{ corner }} ({{ process }}, {{ temp_c }} C), {{ channels | length }} channels.
* Unity feedback (IN and OUT one net), the bodies tied {{ tie }} (laws.rails), an AC current into OUT.
* fc is where |v(OUT)| falls 3 dB below its value at 1 mHz, as the study measures it (peak_range.study).
* Each channel: the span bisected {{ steps }} times in log fc over [{{ lo_v }}, {{ hi_v }}] V.
* Written by peak_range.tune.bisection_deck; one launch a corner.
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp_c }}
.option gmin={{ gmin_s }}
vvn vn 0 dc {{ rails_hi.vn }}
vvp vp 0 dc {{ rails_hi.vp }}
vvnw vnw 0 dc {{ rails_hi.vnw }}
x1 out out vp vn vnw 0 gmc_integrator
iac 0 out dc 0 ac 1
{#- fc at the span held in the vector `span`; leaves it in `fc_now`. Each rail is linear in the span, or bent
    once at the well knee (tune.rail_expression). #}
{%- macro fc_at() %}
alter vvn dc = {{ rail.vn }}
alter vvp dc = {{ rail.vp }}
alter vvnw dc = {{ rail.vnw }}
ac dec {{ points_per_decade }} 1m {{ f_stop_hz }}
let mag = abs(v(out))
let ref = mag[0]
meas ac fc when mag = ref/sqrt(2) fall=1
let const.fc_now = fc
destroy
{%- endmacro %}
.control
set num_threads=1
setplot const
* Loop variables live in const; each analysis plot is destroyed after its step.
let span = {{ lo_v }}
let fc_now = 0
let lo = 0
let hi = 0
let mid = 0
let target = 0
let flag = 0
let step = 0
{{ fc_at() }}
let fc_lo = fc_now
let span = {{ hi_v }}
{{ fc_at() }}
let fc_hi = fc_now
echo "lo_fc_hz = $&fc_lo"
echo "hi_fc_hz = $&fc_hi"
{%- for ch in channels %}

* channel {{ ch.number }}: {{ ch.fc_hz }} Hz
let target = {{ ch.fc_hz }}
let flag = 0
if target < fc_lo
  let flag = -1
end
if target > fc_hi
  let flag = 1
end
let span = 0
let fc_now = 0
if flag eq 0
  let lo = {{ lo_v }}
  let hi = {{ hi_v }}
  let step = 0
  while step < {{ steps }}
    let span = (lo + hi) / 2
{{ fc_at() | indent(4, first=True) }}
    if ln(fc_now / target) < 0
      let lo = span
    else
      let hi = span
    end
    let step = step + 1
  end
  let span = (lo + hi) / 2
{{ fc_at() | indent(2, first=True) }}
end
echo "ch{{ ch.number }}_span_v = $&span"
echo "ch{{ ch.number }}_fc_hz = $&fc_now"
echo "ch{{ ch.number }}_flag = $&flag"
{%- endfor %}
.endc
.end
