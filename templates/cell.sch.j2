v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {{ '{' }}{% block title %}{% endblock %}{{ '}' }} 0 -260 0 0 0.4 0.4 {}
{%- for pin in ports %}
C {devices/iopin.sym} -200 {{ -200 + 20 * loop.index0 }} 0 0 {name=p{{ loop.index }} lab={{ pin }}}
{%- endfor %}
{#- devices and resistors in rows of columns each, 120 apart, or in one row without columns #}
{%- set columns = columns | default(0) %}
{%- set device_rows = ((devices | length + columns - 1) // columns) if columns else 1 %}
{%- set resistor_rows = ((resistors | default([]) | length + columns - 1) // columns) if columns else 1 %}
{%- set resistor_top = 400 + 120 * ([device_rows, 1] | max - 1) %}
{%- set capacitor_top = 200 + resistor_top + 120 * ([resistor_rows, 1] | max - 1) %}
{#- the kit's pfet symbols have the drain at the bottom, its nfet symbols at the top #}
{%- for device in devices %}
{%- set x = 160 * (loop.index0 % columns if columns else loop.index0) %}
{%- set y = 120 * (loop.index0 // columns if columns else 0) %}
{%- set drain = 30 if device.model.startswith("pfet") else -30 %}
C {sky130_fd_pr/{{ device.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ device.name }}
L={{ device.length }}
W={{ device.width }}
nf=1
mult={{ device.count }}
model={{ device.model }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l{{ loop.index }}g lab={{ device.gate }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y + drain }} 0 1 {name=l{{ loop.index }}d lab={{ device.drain }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y - drain }} 0 1 {name=l{{ loop.index }}s lab={{ device.source }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y }} 0 1 {name=l{{ loop.index }}b lab={{ device.body }}}
{%- endfor %}
{#- xschem writes the resistor's pin M before P, so the first end goes on M #}
{%- for resistor in resistors | default([]) %}
{%- set x = 160 * (loop.index0 % columns if columns else loop.index0) %}
{%- set y = resistor_top + 120 * (loop.index0 // columns if columns else 0) %}
C {sky130_fd_pr/{{ resistor.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ resistor.name }}
L={{ resistor.length }}
model={{ resistor.model }}
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x }} {{ y + 30 }} 0 1 {name=r{{ loop.index }}m lab={{ resistor.ends[0] }}}
C {devices/lab_pin.sym} {{ x }} {{ y - 30 }} 0 1 {name=r{{ loop.index }}p lab={{ resistor.ends[1] }}}
C {devices/lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=r{{ loop.index }}b lab={{ resistor.body }}}
{%- endfor %}
{%- for capacitor in capacitors | default([]) %}
{%- set x = 160 * loop.index0 %}
C {sky130_fd_pr/{{ capacitor.model }}.sym} {{ x }} {{ capacitor_top }} 0 0 {name={{ capacitor.name }}
W={{ capacitor.width }}
L={{ capacitor.length }}
MF=1
model={{ capacitor.model }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x }} {{ capacitor_top - 30 }} 0 1 {name=c{{ loop.index }}t lab={{ capacitor.top }}}
C {devices/lab_pin.sym} {{ x }} {{ capacitor_top + 30 }} 0 1 {name=c{{ loop.index }}b lab={{ capacitor.bottom }}}
{%- endfor %}
{%- for instance in instances | default([]) %}
{%- set x = 400 * loop.index0 + 80 %}
{%- set index = loop.index %}
C {{ '{' }}{{ instance.cell }}.sym{{ '}' }} {{ x }} {{ capacitor_top + 200 }} 0 0 {name={{ instance.name }}}
{%- for port, net in instance.pins %}
C {devices/lab_pin.sym} {{ x - 80 }} {{ capacitor_top + 200 + 20 * loop.index0 }} 0 0 {name=x{{ index }}n{{ loop.index }} lab={{ net }}}
{%- endfor %}
{%- endfor %}
