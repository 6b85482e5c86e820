* udtwin power cross-check: {{ lib_cell }} at {{ corner }}, a 0 V source on every device terminal, {{ cases|length }} transients and {{ states|length }} operating points
{% import "options.sp.j2" as options -%}
{% for line in model_lines -%}
{{ line }}
{% endfor -%}
{{ options.seed() }}
.temp {{ temp }}
.include "{{ netlist }}"
xdut {{ ports|join(' ') }} {{ lib_cell }}
{% for name, volts in supplies.items() -%}
v{{ name }} {{ name }} 0 {{ volts }}
{% endfor -%}
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor -%}
vload_{{ out }} {{ out }} {{ out }}_load 0
cload_{{ out }} {{ out }}_load 0 1f
{{ options.control() }}
{% if cases -%}
save {{ vectors|join(' ') }}
{% endif -%}
{% for c in cases -%}
{% for pin, pwl in c.pwl.items() -%}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
alter cload_{{ out }} = {{ '%.6e'|format(c.load) }}
tran {{ '%.5e'|format(c.tstep) }} {{ '%.5e'|format(c.tstop) }} 0 {{ '%.5e'|format(c.tmax) }}
wrdata {{ c.file }} {{ vectors|join(' ') }}
echo UDTWIN_TRAN {{ c.id }}
destroy all
{% endfor -%}
* operating points with the leakage options of the arc deck
option abstol=1e-9 vntol=1e-5 itl1=1000
{% for st in states -%}
{% for pin, level in st.levels.items() -%}
alter @v{{ pin }}[pwl] = [ 0 {{ level }} 1 {{ level }} ]
{% endfor -%}
op
{% for term in st.terms -%}
let vterm = {{ term.node }}
let iterm = {{ term.current }}
echo UDTWIN_TERM {{ st.id }}.{{ term.id }} $&vterm $&iterm
{% endfor -%}
destroy all
{% endfor -%}
quit
.endc
.end
