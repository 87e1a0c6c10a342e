* trim: offset of trimbuf against its code at both read levels, all-HRS load; written by artrim trim-bench from templates/trim.sp.j2
{%- import "opcheck.sp.j2" as opcheck %}
{%- macro applied(level, point) %}
alter vinp dc = {{ level.read }}
{%- for bit in point.bits %}
alter vcode{{ bit.index }} dc = {{ bit.level }}
{%- endfor %}
{%- endmacro %}
.include "{{ header }}"
{%- for path in netlists %}
.include "{{ path }}"
{%- endfor %}

* supply, bias and read level
* IBIAS sinks the bias current to ground, so VDD's current holds it as in a row
VDD vdd 0 {{ vdd }}
IBIAS ibias 0 {{ ibias }}
VINP inp 0 {{ levels[0].read }}

* code inputs at CMOS levels
{%- for bit in code_bits %}
VCODE{{ bit }} code{{ bit }} 0 0
{%- endfor %}

* device under test as a unity-gain buffer with the all-HRS row load
XDUT vdd 0 ibias inp out out {% for bit in code_bits %}code{{ bit }} {% endfor %}trim trimref tail trimbuf
RLOAD out 0 {{ load.resistance }}
CLOAD out 0 {{ load.capacitance }}

{{ opcheck.nodesets(check) }}

* The default gmin of 1 pS across each junction passes about 1 pA, a fiftieth of the finer string's current.
.option gmin={{ gmin }}
.option reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=12
set solved_again = 0
{%- for level in levels %}

* read level {{ level.read_mv }} mV: the reference code, then every code from its solution
echo "trim: read level {{ loop.index }} of {{ loop.length }}, {{ level.read_mv }} mV, {{ level.points | length }} operating points"
{{- applied(level, reference) }}
op
{{ opcheck.checked(check, "trim", "first operating point at the " ~ level.read_mv ~ " mV read") }}
{{ opcheck.remember(check) }}
{%- for point in level.points %}

* code {{ point.label }}
{{- applied(level, point) }}
op
{{ opcheck.checked(check, "trim", "code " ~ point.label ~ " at the " ~ level.read_mv ~ " mV read") }}
let placed = {{ point.place }}
* vector names that are no node's, which a let of the same name would hide
let offset = v(out) - v(inp)
let body_difference = v(trim) - v(trimref)
let trimmed_forward = v(tail) - v(trim)
let reference_forward = v(tail) - v(trimref)
let span = check_span
{%- for tap in taps %}
let tap{{ loop.index0 }} = v({{ tap }}) - v(trimref)
{%- endfor %}
* the place of the point is the scale, the first column of the file
setscale placed
wrdata {{ file }} offset body_difference trimmed_forward reference_forward span{% for tap in taps %} tap{{ loop.index0 }}{% endfor %}
destroy all
{%- endfor %}
{%- endfor %}

echo "trim: $solved_again operating points solved again"
echo "trim: done"
.endc
.end
