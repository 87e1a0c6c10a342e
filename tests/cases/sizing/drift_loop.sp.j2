{% extends "loop.sp.j2" %}
{% block circuit %}
{{- super() }}
* tail current of MTAIL at each read level with the {{ drift.load }} load, before the loop cases
.control
set num_threads=1
alter rload resistance = {{ drift.resistance }}
alter cload capacitance = {{ drift.capacitance }}
{%- for level in drift.levels %}

echo "drift: operating point at the {{ level.read_mv }} mV read"
alter vinp dc = {{ level.read }}
op
let {{ level.tail }} = 1e6*{{ drift.tail_device }}[id]
print {{ level.tail }}
{%- endfor %}
.endc
{% endblock %}
