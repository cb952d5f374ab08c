* noise bench of gmc_integrator: output noise at the 1 kHz span (rows 2 and 5)
* Rendered by peak_range.benches (jinja2) at {{ corner }}; architecture, section 4.
* Unity feedback: IN and OUT one net; bodies tied as the design record says ({{ tie }}).
* .noise of v(out) from {{ f_noise_start_hz }} Hz to {{ f_noise_stop_hz }} Hz, the input being the AC current into OUT.
.include "{{ header }}"
.include "{{ netlist }}"
vvn vn 0 dc 0
vvp vp 0 dc {{ vdd_v }}
vvnw vnw 0 dc {{ vdd_v }}
x1 out out vp vn vnw 0 gmc_integrator
iac 0 out dc 0 ac 1
{% import "macros.inc" as m with context %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{% include "search.inc" %}
{{ m.point("khz", "const.span1k") }}
{{ m.rails("const.span1k") }}
noise v(out) iac dec {{ points_per_decade }} {{ f_noise_start_hz }} {{ f_noise_stop_hz }}
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let total_v2 = onoise_total^2
let onoise_total_v2 = total_v2
print onoise_total_v2
.endc
.end
