* offset_monte_carlo: threshold mismatch of {{ count }} unity-gain bufcore buffers in one deck; rendered by tests/test_sizing_simulated.py
{%- for card in models %}
{{ card }}
{%- endfor %}
.temp {{ temperature }}
.option seed={{ seed }}
.option rshunt=1e12
.include "{{ trimpair }}"
.include "{{ bufcore }}"

* supply and read level, shared by every buffer
VDD vdd 0 {{ vdd }}
VINP inp 0 {{ case.read }}
{%- for index in range(1, count + 1) %}

* buffer {{ index }}: bias, device under test, ladder stand-in and {{ case.load }} load
IBIAS{{ index }} ibias{{ index }} 0 {{ ibias }}
XDUT{{ index }} vdd 0 ibias{{ index }} inp out{{ index }} out{{ index }} tail{{ index }} trim{{ index }} trim{{ index }} bufcore
XMTRIMSOURCE{{ index }} top{{ index }} ibias{{ index }} vdd vdd sky130_fd_pr__{{ source.model }} L={{ source.length }} W={{ source.width }} nf=1 mult={{ source.fingers }} m={{ source.fingers }}
RUPPER{{ index }} top{{ index }} trim{{ index }} {{ string.upper }}
RLOWER{{ index }} trim{{ index }} bottom{{ index }} {{ string.lower }}
RBOTTOM{{ index }} bottom{{ index }} tail{{ index }} {{ string.bottom }}
RLOAD{{ index }} out{{ index }} 0 {{ case.resistance }}
CLOAD{{ index }} out{{ index }} 0 {{ case.capacitance }}
{%- endfor %}

.control
set num_threads=1
echo "offset: operating point of {{ count }} buffers at the {{ case.read_mv }} mV read"
op

* offset of each buffer
{%- for index in range(1, count + 1) %}
let offset_{{ index }}_v = v(out{{ index }}) - v(inp)
print offset_{{ index }}_v
{%- endfor %}
.endc
.end
