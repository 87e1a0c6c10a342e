* ladder: tap voltages of trimladder at every coarse and fine code and both read levels; written by artrim ladder-bench from templates/ladder.sp.j2
{%- macro written(indent, name) %}
{{ indent }}let placed = v(count)
{{ indent }}let current = i(vs)
{{ indent }}let trim = v(trim) - v(trimref)
{%- for tap in taps %}
{{ indent }}let tap{{ loop.index0 }} = v({{ tap }}) - v(trimref)
{%- endfor %}
{{ indent }}wrdata {{ name }} placed current trim{% for tap in taps %} tap{{ loop.index0 }}{% endfor %}
{%- endmacro %}
.include "{{ header }}"
.include "{{ netlist }}"

* supply and bias reference, a copy of bufcore's MREF that sinks the bias current
VDD vdd 0 {{ vdd }}
XMREF ibias ibias vdd vdd sky130_fd_pr__{{ reference.model }} L={{ reference.length }} W={{ reference.width }} nf=1 mult={{ reference.fingers }} m={{ reference.fingers }}
IBIAS ibias 0 {{ ibias }}

* source node of the input pair at each point's read level: VS holds the first level and BLEVEL adds the step
* to the other in series, so that the current through VS is I_L at both
VS base 0 {{ tail }}
BLEVEL s base V = {pwl(v(count){% for line in level_lines %}
+ {{ line }}{% endfor %})}

* code bits as functions of the swept count: the count's whole part is the place of the operating point, and
* the points run through the pairs of coarse and fine codes in an order in which few code inputs change
VCOUNT count 0 0
{%- for bit in bits %}
BCODE{{ bit.index }} code{{ bit.index }} 0 V = {{ '{' }}{{ vdd }} * pwl(v(count){% for line in bit.lines %}
+ {{ line }}{% endfor %}){{ '}' }}
{%- endfor %}

* device under test
XDUT vdd 0 s ibias {% for bit in bits | reverse %}code{{ bit.index }} {% endfor %}trim trimref trimladder
{%- if mode != "sweep" %}

* In the kit's compatibility mode ngspice solves every point of a DC sweep from scratch. With an event-driven
* instance in the deck it takes XSPICE's path instead, which starts each point from the one before. The bridge
* only watches the supply.
AHOLD [vdd] [held] hold
.model hold adc_bridge(in_low={{ bridge_low }} in_high={{ bridge_high }})
{%- endif %}

* The default gmin of 1 pS across each junction passes about 1 pA, a fiftieth of the finer string's current.
.option gmin={{ gmin }}
* Nodes near 1 V converge to 10 uV by the relative tolerance and currents to 1 fA. A tenth of this tolerance
* stalled Newton at fs; the bench finds the points that stop short by their TRIM instead.
.option reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=12
save v(count) v(trim) v(trimref) i(vs){% for tap in taps %} v({{ tap }}){% endfor %}
{%- if mode == "sweep" %}

* In the kit's compatibility mode ngspice solves each point of the sweep from scratch.
echo "ladder: {{ points }} operating points, S at {{ levels | join(' V and ') }} V"
dc vcount 0 {{ points - 1 }} 1
{{- written("", file) }}
{%- else %}
{%- if mode == "settle" %}

* Each point again from scratch and then from its own solution several times over, which takes it the last
* microvolts that the first solution can stop short by.
{%- else %}

* Each point again in small steps from the point before, which turns the code inputs over gradually, and then
* from its own solution several times over.
{%- endif %}
foreach place {{ again | join(' ') }}
  echo "ladder: point $place solved again {{ 'from scratch' if mode == 'settle' else 'in small steps from the point before' }}"
{%- if mode == "settle" %}
  let start = $place
{%- else %}
  let start = $place - 1
  if start lt 0
    let start = 0
  end
{%- endif %}
  let stop = $place + {{ settle }}
  dc vcount $&start $&stop {{ small_step }}
  let last = length(v(count)) - 1
  let placed = $place
  let current = i(vs)[last]
  let trim = v(trim)[last] - v(trimref)[last]
{%- for tap in taps %}
  let tap{{ loop.index0 }} = v({{ tap }})[last] - v(trimref)[last]
{%- endfor %}
  wrdata {{ file }} placed current trim{% for tap in taps %} tap{{ loop.index0 }}{% endfor %}
  destroy all
end
{%- endif %}
rusage totiter
echo "ladder: done"
.endc
.end
