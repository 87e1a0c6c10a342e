* supply: quiescent current of trimbuf at the middle code without load; written by artrim benches from templates/supply.sp.j2
{%- import "opcheck.sp.j2" as opcheck %}
{% block circuit %}
* supply, bias and read level
* IBIAS sinks the bias current to ground, so VDD's current holds it as in a row
VDD vdd 0 {vdd}
IBIAS ibias 0 {{ ibias }}
VINP inp 0 {{ levels[0].read }}

* code inputs at the middle code, at the supply or at ground
{%- for bit in code %}
VCODE{{ bit.index }} code{{ bit.index }} 0 {{ bit.level }}
{%- endfor %}

* device under test as a unity-gain buffer without load
XDUT vdd 0 ibias inp out out {% for bit in code %}code{{ bit.index }} {% endfor %}trim trimref tail trimbuf
{% endblock %}
{{ opcheck.nodesets(check) }}

.control
set num_threads=1
set solved_again = 0
{%- for level in levels %}

* read level {{ level.read_mv }} mV
echo "supply: read level {{ loop.index }} of {{ loop.length }}, {{ level.read_mv }} mV"
alter vinp dc = {{ level.read }}
op
{{ opcheck.checked(check, "supply", "the " ~ level.read_mv ~ " mV read") }}
let {{ level.iq }} = -1e6*i(vdd)
print {{ level.iq }}
{%- if loop.first %}
set iq_largest = "$&{{ level.iq }}"
{%- else %}
if {{ level.iq }} gt $iq_largest
  set iq_largest = "$&{{ level.iq }}"
end
{%- endif %}
{%- if not loop.last %}
{{ opcheck.remember(check) }}
{%- endif %}
{%- endfor %}

* larger of the read levels
echo "iq_ua = $iq_largest"
echo "supply: $solved_again operating points solved again"
echo "supply: done"
.endc
.end
