* supply: quiescent current of bufcore and the ladder stand-in without load; written by artrim benches from templates/supply.sp.j2
{% block circuit %}
* supply, bias and read level
* IBIAS sinks the bias current to ground, so VDD's current holds it as in a row
VDD vdd 0 {vdd}
IBIAS ibias 0 {{ ibias }}
VINP inp 0 {{ levels[0].read }}

* device under test as a unity-gain buffer without load
XDUT vdd 0 ibias inp out out tail trim trim bufcore

* ladder stand-in: trim-current source and ideal coarse string, TRIM and TRIMREF at the middle tap
XMTRIMSOURCE top ibias vdd vdd sky130_fd_pr__{{ source.model }} L={{ source.length }} W={{ source.width }} nf=1 mult={{ source.fingers }} m={{ source.fingers }}
RUPPER top trim {{ string.upper }}
RLOWER trim bottom {{ string.lower }}
RBOTTOM bottom tail {{ string.bottom }}

* tie every node to ground through 1 TOhm; the Miller node COMP is held at DC by the nulling resistor
* alone, and without this ngspice can settle in a state with COMP far outside the rails
.option rshunt=1e12
{% endblock %}
.control
set num_threads=1
{%- for level in levels %}

* read level {{ level.read_mv }} mV
echo "supply: read level {{ loop.index }} of {{ loop.length }}, {{ level.read_mv }} mV"
alter vinp dc = {{ level.read }}
op
let {{ level.iq }} = -1e6*i(vdd)
print {{ level.iq }}
{%- if loop.first %}
set iq_largest = "$&{{ level.iq }}"
{%- else %}
if {{ level.iq }} gt $iq_largest
  set iq_largest = "$&{{ level.iq }}"
end
{%- endif %}
{%- endfor %}

* larger of the read levels
echo "iq_ua = $iq_largest"
.endc
.end
