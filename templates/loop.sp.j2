{% block title %}* loop: loop gain of bufcore as a unity-gain buffer, Tian probe at INN; written by artrim benches from templates/loop.sp.j2{% endblock %}
{%- if standalone %}
{%- for card in standalone.models %}
{{ card }}
{%- endfor %}
.temp {{ standalone.temperature }}
.param vdd={{ standalone.vdd }}
{%- for path in standalone.netlists %}
.include "{{ path }}"
{%- endfor %}
{%- endif %}
{% block circuit %}
* supply, bias and read level
VDD vdd 0 {vdd}
IBIAS ibias 0 {{ ibias }}
VINP inp 0 {{ cases[0].read }}

* device under test, the loop from OUT to INN broken by the probe
XDUT vdd 0 ibias inp inn out tail trim trim bufcore

* ladder stand-in: trim-current source and ideal coarse string, TRIM and TRIMREF at the middle tap
XMTRIMSOURCE top ibias vdd vdd sky130_fd_pr__{{ source.model }} L={{ source.length }} W={{ source.width }} nf=1 mult={{ source.fingers }} m={{ source.fingers }}
RUPPER top trim {{ string.upper }}
RLOWER trim bottom {{ string.lower }}
RBOTTOM bottom tail {{ string.bottom }}

* tie every node to ground through 1 TOhm; the Miller node COMP is held at DC by the nulling resistor
* alone, and without this ngspice can settle in a state with COMP far outside the rails
.option rshunt=1e12

* row load, the cells in parallel and the line
RLOAD out 0 {{ cases[0].resistance }}
CLOAD out 0 {{ cases[0].capacitance }}
{% endblock %}{% block operating_point %}{% endblock %}
* probe: series source from OUT to INN and current injection into INN
VPROBE inn out dc 0 ac 1
IPROBE 0 inn dc 0 ac 0

.control
set num_threads=1
{%- block start %}{% endblock %}
{%- for case in cases %}

* case {{ case.key }}: {{ case.load }} load, {{ case.read_mv }} mV read
echo "loop: case {{ loop.index }} of {{ loop.length }}, {{ case.load }} load at the {{ case.read_mv }} mV read"
{%- block case scoped %}
alter rload resistance = {{ case.resistance }}
alter cload capacitance = {{ case.capacitance }}
alter vinp dc = {{ case.read }}
{%- endblock %}

* voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec {{ points }} {{ start }} {{ stop }}
{%- block voltage_run scoped %}{% endblock %}
set voltage_run = $curplot

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec {{ points }} {{ start }} {{ stop }}
{%- block current_run scoped %}{% endblock %}

* loop gain by Tian's formula
let v1 = {$voltage_run}.v(inn)
let i1 = {$voltage_run}.i(vprobe)
let tian = -1/(1 - 1/(2*(i1*v(inn) - v1*i(vprobe)) + v1 + i(vprobe)))
let magnitude = db(tian)
let phase = 180/pi*cph(tian)

* figures of the case
let {{ case.gain }} = magnitude[0]
meas ac {{ case.ugf }} when magnitude=0 fall=1
meas ac phase_at_ugf find phase at={{ case.ugf }}
let {{ case.pm }} = 180 + phase_at_ugf
{%- if probe %}
let {{ case.gmb_gm }} = {{ probe }}[gmbs]/{{ probe }}[gm]
{%- endif %}
if real(tian[0]) le 0
  echo "loop: case {{ case.key }}: the loop gain is negative at DC, so the feedback is positive and has no phase margin"
  let {{ case.pm }} = -180
end
print {{ case.gain }} {{ case.ugf }} {{ case.pm }}{% if probe %} {{ case.gmb_gm }}{% endif %}
{%- if loop.first %}
set pm_least = "$&{{ case.pm }}"
set ugf_least = "$&{{ case.ugf }}"
{%- else %}
if {{ case.pm }} lt $pm_least
  set pm_least = "$&{{ case.pm }}"
end
if {{ case.ugf }} lt $ugf_least
  set ugf_least = "$&{{ case.ugf }}"
end
{%- endif %}
{%- if case.key == gain_case %}
set gain_db = "$&{{ case.gain }}"
{%- endif %}
{%- endfor %}

* least over the cases
echo "gain_db = $gain_db"
echo "pm_deg = $pm_least"
echo "ugf_hz = $ugf_least"
{%- block end %}{% endblock %}
{%- if standalone %}
echo "loop: done"
{%- endif %}
.endc
.end
