{# options every deck shares #}
{% macro seed() %}.option seed=1{% endmacro %}
{% macro control() -%}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- endmacro %}
