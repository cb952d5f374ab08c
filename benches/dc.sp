* dc bench of gmc_integrator: the held-output transfer at the 1 kHz span (row 3)
* Rendered by peak_range.benches (jinja2) at {{ corner }}; architecture, section 4.
* x1 in unity feedback (IN and OUT one net) finds the floor and the 1 kHz span and gives Vo there;
* x2, the same cell, has OUT held at Vo by vhold while IN is swept Vo -+{{ sweep_half_v }} V in {{ sweep_step_v }} V steps.
.include "{{ header }}"
.include "{{ netlist }}"
vvn vn 0 dc 0
vvp vp 0 dc {{ vdd_v }}
vvnw vnw 0 dc {{ vdd_v }}
x1 out out vp vn vnw 0 gmc_integrator
iac 0 out dc 0 ac 1
x2 in held vp vn vnw 0 gmc_integrator
vin in 0 dc 0
vhold held 0 dc 0
{% import "macros.inc" as m with context %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{% include "search.inc" %}
let vo_v = 0
let lo_v = 0
let hi_v = 0
{{ m.rails("const.span1k") }}
op
let const.vo_v = v(out)
destroy
print vo_v
let lo_v = vo_v - {{ sweep_half_v }}
* Half a step past the end, so that rounding in ngspice's count of steps keeps the last point.
let hi_v = vo_v + {{ sweep_half_v }} + {{ sweep_step_v }}/2
alter vhold dc = $&vo_v
alter vin dc = $&vo_v
op
let i0_a = i(vhold)
print i0_a
destroy
dc vin $&lo_v $&hi_v {{ sweep_step_v }}
wrdata transfer.txt i(vhold)
.endc
.end
