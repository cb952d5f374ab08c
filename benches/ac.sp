* ac bench of gmc_integrator: corner frequency against rail span (rows 1 and 5, fc_mismatch)
* Rendered by peak_range.benches (jinja2) at {{ corner }}; architecture, section 4.
* Unity feedback: IN and OUT one net; bodies tied as the design record says ({{ tie }}).
* An AC current into OUT; fc is where |v(out)| falls 3 dB below its value at 1 mHz.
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
{{ m.point("floor", "const.floor_v") }}
{{ m.point("khz", "const.span1k") }}
{{ m.point("top", vdd_v) }}
{{ m.point("fixed", fixed_span_v) }}
.endc
.end
