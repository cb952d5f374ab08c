* Characterisation of nfet_01v8_lvt and pfet_01v8_lvt at {{ corner }} ({{ process }}, {{ temp_c }} C).
* Written by peak_range.characterise from peak_range/templates/characterise.sp.j2.
* nfets: source 0, drain d, gate g, body b (b <= 0: reverse body bias vsb = -v(b)).
* pfets: the same with every voltage mirrored (gp = -g, dp = -d, bp = -b).
.include "{{ models }}"
.temp {{ temp_c }}
.option gmin={{ gmin_s }}
vg g 0 0
vd d 0 {{ vds_sat_v }}
vb b 0 0
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1
{% for dev in devices -%}
vm{{ dev.index }} {{ "d" if dev.kind == "nfet" else "dp" }}{{ dev.index }} {{ "d" if dev.kind == "nfet" else "dp" }} 0
x{{ dev.index }} {{ "d" if dev.kind == "nfet" else "dp" }}{{ dev.index }} {{ "g" if dev.kind == "nfet" else "gp" }} 0 {{ "b" if dev.kind == "nfet" else "bp" }} sky130_fd_pr__{{ dev.kind }}_01v8_lvt W={{ dev.w_um }} L={{ dev.l_um }} nf=1 ad={{ dev.ad_um2 }} as={{ dev.ad_um2 }} pd={{ dev.pd_um }} ps={{ dev.pd_um }}
{% endfor %}
* Diode-connected single devices for the flicker-noise runs, each fed {{ noise_current_a }} A.
{% for dev in noise_devices -%}
{% if dev.kind == "nfet" -%}
in{{ dev.index }} 0 nz{{ dev.index }} dc {{ noise_current_a }} ac 1
xz{{ dev.index }} nz{{ dev.index }} nz{{ dev.index }} 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ dev.w_um }} L={{ dev.l_um }} nf=1
{% else -%}
in{{ dev.index }} nz{{ dev.index }} 0 dc {{ noise_current_a }} ac 1
xz{{ dev.index }} nz{{ dev.index }} nz{{ dev.index }} 0 0 sky130_fd_pr__pfet_01v8_lvt W={{ dev.w_um }} L={{ dev.l_um }} nf=1
{% endif -%}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* Gate sweeps at the saturated drain voltage and each reverse body bias.
{% for vsb in vsb_v -%}
alter vb dc={{ -vsb }}
dc vg {{ vg_start_v }} {{ vg_stop_v }} {{ vg_step_v }}
wrdata gate_vds{{ loop.index0 }}_sat.txt {% for dev in devices %}i(vm{{ dev.index }}) {% endfor %}

{% endfor -%}
alter vb dc=0
* Gate sweep near the edge of saturation.
alter vd dc={{ vds_low_v }}
dc vg {{ vg_start_v }} {{ vg_stop_v }} {{ vg_step_v }}
wrdata gate_vds_low.txt {% for dev in devices %}i(vm{{ dev.index }}) {% endfor %}

* Drain sweep at a weak-inversion gate voltage.
alter vg dc={{ vg_drain_sweep_v }}
dc vd {{ vd_start_v }} {{ vd_stop_v }} {{ vd_step_v }}
wrdata drain.txt {% for dev in devices %}i(vm{{ dev.index }}) {% endfor %}

* Operating point for the capacitances and the threshold.
alter vg dc={{ vg_op_v }}
alter vd dc={{ vds_sat_v }}
op
{% for dev in devices -%}
print i(vm{{ dev.index }}) @m.x{{ dev.index }}.msky130_fd_pr__{{ dev.kind }}_01v8_lvt[cgg] @m.x{{ dev.index }}.msky130_fd_pr__{{ dev.kind }}_01v8_lvt[cgd] @m.x{{ dev.index }}.msky130_fd_pr__{{ dev.kind }}_01v8_lvt[cdd] @m.x{{ dev.index }}.msky130_fd_pr__{{ dev.kind }}_01v8_lvt[vth]
{% endfor -%}
{% for dev in noise_devices -%}
print v(nz{{ dev.index }}) @m.xz{{ dev.index }}.msky130_fd_pr__{{ dev.kind }}_01v8_lvt[gm] @m.xz{{ dev.index }}.msky130_fd_pr__{{ dev.kind }}_01v8_lvt[gds]
{% endfor -%}
* Flicker-noise runs, one a device.
{% for dev in noise_devices -%}
noise v(nz{{ dev.index }}) in{{ dev.index }} dec {{ noise_points_per_decade }} {{ noise_f_start_hz }} {{ noise_f_stop_hz }}
setplot previous
wrdata noise{{ dev.index }}.txt onoise_spectrum
destroy all
{% endfor -%}
.endc
.end
