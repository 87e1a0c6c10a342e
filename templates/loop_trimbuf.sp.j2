{% extends "loop.sp.j2" %}
{%- import "opcheck.sp.j2" as opcheck %}
{% block title %}* loop: loop gain of trimbuf as a unity-gain buffer at the middle code, Tian probe at INN; written by artrim benches from templates/loop_trimbuf.sp.j2{% endblock %}
{% block circuit %}
* supply, bias and read level
VDD vdd 0 {vdd}
IBIAS ibias 0 {{ ibias }}
VINP inp 0 {{ cases[0].read }}

* code inputs at the middle code, at the supply or at ground
{%- for bit in code %}
VCODE{{ bit.index }} code{{ bit.index }} 0 {{ bit.level }}
{%- endfor %}

* device under test, the loop from OUT to INN broken by the probe
XDUT vdd 0 ibias inp inn out {% for bit in code %}code{{ bit.index }} {% endfor %}trim trimref tail trimbuf

* row load, the cells in parallel and the line
RLOAD out 0 {{ cases[0].resistance }}
CLOAD out 0 {{ cases[0].capacitance }}
{% endblock %}
{% block operating_point %}
{{ opcheck.nodesets(check) }}

* Each ac keeps its own operating point in a plot before its own, so that the check reads that point too.
.option keepopinfo
{% endblock %}
{% block start %}
set solved_again = 0
{%- endblock %}
{% block case scoped %}
{{- super() }}
op
{{ opcheck.checked(check, "loop", "case " ~ case.key) }}
{{ opcheck.remember(check) }}
{{- super() }}
{%- endblock %}
{% block voltage_run scoped %}
{{ ac_checked(check, "case " ~ case.key ~ ", voltage injection") }}
{%- endblock %}
{% block current_run scoped %}
{{ ac_checked(check, "case " ~ case.key ~ ", current injection") }}
{%- endblock %}
{% block end %}
echo "loop: $solved_again operating points solved again"
echo "loop: done"
{%- endblock %}
{#- check the operating point of the last ac and come back to the ac's plot #}
{% macro ac_checked(check, where) -%}
set ac_run = $curplot
setplot previous
{{ opcheck.tests(check) }}
if check_bad
  echo "loop: {{ where }}: the operating point of the ac misses its check, {{ opcheck.values(check) }}"
  quit 3
end
setplot $ac_run
{%- endmacro %}
