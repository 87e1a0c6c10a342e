* ladder: tap voltages of trimladder at every code and read level; written by artrim ladder-bench from templates/ladder.sp.j2
.include "{{ header }}"
.include "{{ netlist }}"

* supply and bias reference, a copy of bufcore's MREF that sinks the bias current
VDD vdd 0 {{ vdd }}
XMREF ibias ibias vdd vdd sky130_fd_pr__{{ reference.model }} L={{ reference.length }} W={{ reference.width }} nf=1 mult={{ reference.fingers }} m={{ reference.fingers }}
IBIAS ibias 0 {{ ibias }}

* source node of the input pair, held at each read level's S voltage; the current through VS is I_L
VS s 0 {{ levels[0].tail }}

* code bits as functions of the swept count: the count's whole part is the place of the code in the list that
* the bench runs, ordered so that few code inputs change from one code to the next
VCOUNT count 0 0
{%- for bit in bits %}
BCODE{{ bit.index }} code{{ bit.index }} 0 V = {{ '{' }}{{ vdd }} * pwl(v(count){% for line in bit.lines %}
+ {{ line }}{% endfor %}){{ '}' }}
{%- endfor %}

* device under test
XDUT vdd 0 s ibias {% for bit in bits | reverse %}code{{ bit.index }} {% endfor %}trim trimref trimladder

* The default gmin of 1 pS across each junction passes about 1 pA, a tenth of the finer string's current.
.option gmin={{ gmin }}
* Nodes near 1 V converge to 1 nV and currents to 1 fA, a ten-thousandth of the finer string's current. The
* default reltol moves a tap by up to 0.1 mV; a tenth of this one moved no tap of the first 20 codes at ss by
* more than 0.001 uV and took two and a half times the Newton iterations.
.option reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=12
{%- for level in levels %}
{%- set read = loop.index0 %}

* read level {{ level.read_mv }} mV: every code of the list in parts so that progress shows; within a part each
* operating point starts from the one before
echo "ladder: {{ level.read_mv }} mV read, S at {{ level.tail }} V"
alter vs dc = {{ level.tail }}
set stepped_{{ read }} = ( )
{%- for part in parts %}
{%- set index = loop.index0 %}
dc vcount {{ part.first }} {{ part.last }} 1
let tap = v(trim) - v(trimref)
let current = i(vs)
let counts = v(count)
wrdata {{ file }}_{{ read }}_{{ index }}.txt tap current
set part = $curplot

* An operating point reached from the one before can land on a false solution of the kit's resistor model, tens
* of volts across a string. Such a point is solved again by a sweep in small steps from the last good point,
* which turns the changing code inputs over gradually, and if that fails too, by source stepping at the end.
let place = 0
let good = counts[0]
while place < length(counts)
  if abs(current[place]) lt {{ current_least }} or abs(current[place]) gt {{ current_most }} or abs(tap[place]) gt {{ tap_most }}
    let again = counts[place]
    set again = "$&again"
    let start = good
    if start ge again
      let start = again - 1
    end
    if start lt 0
      echo "ladder: {{ level.read_mv }} mV read, count $again left for source stepping"
      set stepped_{{ read }} = ( $stepped_{{ read }} $again )
    else
      echo "ladder: {{ level.read_mv }} mV read, count $again solved again from count $&start"
      dc vcount $&start $again {{ retry_step }}
      let tap = v(trim) - v(trimref)
      let current = i(vs)
      let last = length(current) - 1
      if abs(current[last]) lt {{ current_least }} or abs(current[last]) gt {{ current_most }} or abs(tap[last]) gt {{ tap_most }}
        echo "ladder: {{ level.read_mv }} mV read, count $again left for source stepping"
        set stepped_{{ read }} = ( $stepped_{{ read }} $again )
      else
        let tap = tap[last]
        let current = current[last]
        let counts = v(count)[last]
        wrdata {{ file }}_{{ read }}_{{ index }}_again.txt counts tap current
      end
      setplot $part
    end
  end
  let good = counts[place]
  let place = place + 1
end
destroy all
echo "ladder: {{ level.read_mv }} mV read, {{ part.codes }} of {{ codes }} codes"
{%- endfor %}
{%- endfor %}

* Source stepping in a transient from 0 V finds the true solution of the points left, and an operating point
* from there settles it to the tolerances of the rest. The transient stays set up, so it comes after every sweep.
optran 0 0 1 {{ stepping_step }} {{ stepping_stop }} 0
{%- for level in levels %}
{%- set read = loop.index0 %}
alter vs dc = {{ level.tail }}
foreach count $stepped_{{ read }}
  echo "ladder: {{ level.read_mv }} mV read, count $count solved again by source stepping"
  alter vcount dc = $count
  op
  option gmin={{ gmin }}
  op
  let tap = v(trim) - v(trimref)
  let current = i(vs)
  let counts = v(count)
  wrdata {{ file }}_{{ read }}_stepped.txt counts tap current
  destroy all
end
{%- endfor %}
echo "ladder: done"
.endc
.end
