* sine bench of gmc_integrator: amplitude distortion by coherent FFT, DLDR (row 4) and DFDR (a stretch row)
* Rendered by peak_range.sine (jinja2) at {{ corner }}; architecture, section 4 ("Coherent FFT", "DLDR, DFDR (sine)").
* x1, in unity feedback (IN and OUT one net), gives the 1 kHz span, Vo and the noise.
* x2 has OUT held at Vo by vhold; IN = Vo + A sin(2 pi {{ f_sine_hz }} t), A over a ladder of {{ ladder | length }}.
* Bodies tied as the design record says ({{ tie }}).
.include "{{ header }}"
.include "{{ netlist }}"
vvn vn 0 dc 0
vvp vp 0 dc {{ vdd_v }}
vvnw vnw 0 dc {{ vdd_v }}
x1 out out vp vn vnw 0 gmc_integrator
iac 0 out dc 0 ac 1
x2 in held vp vn vnw 0 gmc_integrator
* IN is Vo from vbias plus the sine of vin: `alter vbias dc = vo` keeps every digit of Vo ($&vo keeps six),
* and the sine's bracketed vector takes numbers only (a vector's name there reads "cannot evaluate").
vbias bias 0 dc 0
vin in bias dc 0 ac 1 sin(0 0 {{ f_sine_hz }})
vhold held 0 dc 0
{% import "macros.inc" as m with context %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{% include "search.inc" %}
{{ m.point("khz", "const.span1k") }}
let vo = 0
* Vo: the unity-feedback operating point at the 1 kHz span (the rails are still at that span).
op
let const.vo = v(out)
let sine_vo_v = v(out)
print sine_vo_v
destroy
setplot const
alter vbias dc = vo
alter vhold dc = vo
* The noise of x1 from {{ f_noise_start_hz }} Hz to {{ f_noise_stop_hz }} Hz; x2, held on every side, adds none.
noise v(out) iac dec {{ points_per_decade }} {{ f_noise_start_hz }} {{ f_noise_stop_hz }}
setplot noise2
let onoise_total_v2 = onoise_total^2
print onoise_total_v2
destroy all
setplot const
* G: the current into vhold over v(in) at {{ f_sine_hz }} Hz, vin's ac 1 on the operating point at Vo.
ac lin 1 {{ f_sine_hz }} {{ f_sine_hz }}
let g_s = i(vhold)/v(in)
let g_re_s = real(g_s)
print g_re_s
let g_im_s = imag(g_s)
print g_im_s
destroy
setplot const
* The current into vhold at A = 0: the DC term's reference.
op
let dc0_a = i(vhold)
print dc0_a
destroy
setplot const
* The ladder: {{ periods_total }} periods a rung at a fixed step of 1/{{ points_per_period }} of a period, put on
* that grid by linearize (ngspice's own time points are not a fixed grid: design review, round 2, finding 14).
{% for amplitude_v in ladder -%}
* Rung {{ loop.index }}: A = {{ amplitude_v }} V.
alter @vin[sin] = [ 0 {{ amplitude_v }} {{ f_sine_hz }} ]
tran {{ step_s }} {{ stop_s }} 0 {{ step_s }}
linearize i(vhold) v(in)
wrdata sine_{{ loop.index }}.txt i(vhold) v(in)
destroy all
setplot const
{% endfor -%}
let sine_rungs = {{ ladder | length }}
print sine_rungs
.endc
.end
