* opcheck: {{ title }}; every node that the operating-point check of trimbuf reads, forced; written by tests/test_trim_bench.py from tests/cases/opcheck/forced.sp.j2
{%- import "opcheck.sp.j2" as opcheck %}

* forced nodes
{%- for node in forced %}
VFORCE{{ loop.index }} {{ node.net }} 0 {{ node.volts }}
{%- endfor %}

.control
op
{{ opcheck.tests(check) }}
echo "opcheck: {{ opcheck.values(check) }}"
echo "opcheck: check_bad $&check_bad"
echo "opcheck: done"
.endc
.end
