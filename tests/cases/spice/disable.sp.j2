* udtwin disable cross-check: {{ lib_cell }} at {{ corner }}, Z pulled by a constant current, {{ cases|length }} transients
{% for line in model_lines -%}
{{ line }}
{% endfor -%}
.option seed=1
.temp {{ temp }}
.include "{{ netlist }}"
xdut {{ ports|join(' ') }} {{ lib_cell }}
{% for name, volts in supplies.items() -%}
v{{ name|lower }} {{ name|lower }} 0 {{ volts }}
{% endfor -%}
va a 0 pwl(0 0 1 0)
vte_b te_b 0 pwl(0 0 1 0)
cload_z z 0 1f
* pull on Z: conductance v(gpull) toward v(lpull) plus a constant current v(ipull) out of Z
vgpull gpull 0 0
vlpull lpull 0 0
vipull ipull 0 0
bpull_z z 0 i = v(gpull) * (v(z) - v(lpull)) + v(ipull)
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(te_b) v(z)
{% for c in cases -%}
alter @va[pwl] = [ {{ c.a }} ]
alter @vte_b[pwl] = [ {{ c.te_b }} ]
alter cload_z = {{ '%.6e'|format(c.cext) }}
* the driven level against the resistor, then its initial current as a source in its place
alter @vgpull[dc] = {{ '%.6e'|format(conductance) }}
alter @vlpull[dc] = {{ c.rail }}
alter @vipull[dc] = 0
op
let v0 = v(z)
let i0 = (v0 - {{ c.rail }}) * {{ '%.6e'|format(conductance) }}
echo UDTWIN_OP {{ c.id }} $&v0 $&i0
alter @vgpull[dc] = 0
alter @vipull[dc] = $&i0
destroy all
tran {{ '%.5e'|format(c.tstep) }} {{ '%.5e'|format(c.tstop) }} 0 {{ '%.5e'|format(c.tmax) }}
wrdata {{ c.file }} v(te_b) v(z)
echo UDTWIN_TRAN {{ c.id }}
destroy all
{% endfor -%}
quit
.endc
.end
