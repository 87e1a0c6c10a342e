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
{#- the kit's pfet symbols have the drain at the bottom, its nfet symbols at the top #}
{%- for device in devices %}
{%- set x = 160 * loop.index0 %}
{%- set drain = 30 if device.model.startswith("pfet") else -30 %}
C {sky130_fd_pr/{{ device.model }}.sym} {{ x }} 0 0 0 {name={{ device.name }}
L={{ device.length }}
W={{ device.width }}
nf=1
mult={{ device.count }}
model={{ device.model }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x - 20 }} 0 0 0 {name=l{{ loop.index }}g lab={{ device.gate }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ drain }} 0 1 {name=l{{ loop.index }}d lab={{ device.drain }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ -drain }} 0 1 {name=l{{ loop.index }}s lab={{ device.source }}}
C {devices/lab_pin.sym} {{ x + 20 }} 0 0 1 {name=l{{ loop.index }}b lab={{ device.body }}}
{%- endfor %}
{#- xschem writes the resistor's pin M before P, so the first end goes on M #}
{%- for resistor in resistors | default([]) %}
{%- set x = 160 * loop.index0 %}
C {sky130_fd_pr/{{ resistor.model }}.sym} {{ x }} 400 0 0 {name={{ resistor.name }}
L={{ resistor.length }}
model={{ resistor.model }}
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x }} 430 0 1 {name=r{{ loop.index }}m lab={{ resistor.ends[0] }}}
C {devices/lab_pin.sym} {{ x }} 370 0 1 {name=r{{ loop.index }}p lab={{ resistor.ends[1] }}}
C {devices/lab_pin.sym} {{ x - 20 }} 400 0 0 {name=r{{ loop.index }}b lab={{ resistor.body }}}
{%- endfor %}
{%- for capacitor in capacitors | default([]) %}
{%- set x = 160 * loop.index0 %}
C {sky130_fd_pr/{{ capacitor.model }}.sym} {{ x }} 600 0 0 {name={{ capacitor.name }}
W={{ capacitor.width }}
L={{ capacitor.length }}
MF=1
model={{ capacitor.model }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x }} 570 0 1 {name=c{{ loop.index }}t lab={{ capacitor.top }}}
C {devices/lab_pin.sym} {{ x }} 630 0 1 {name=c{{ loop.index }}b lab={{ capacitor.bottom }}}
{%- endfor %}
{%- for instance in instances | default([]) %}
{%- set x = 400 * loop.index0 + 80 %}
{%- set index = loop.index %}
C {{ '{' }}{{ instance.cell }}.sym{{ '}' }} {{ x }} 800 0 0 {name={{ instance.name }}}
{%- for port, net in instance.pins %}
C {devices/lab_pin.sym} {{ x - 80 }} {{ 800 + 20 * loop.index0 }} 0 0 {name=x{{ index }}n{{ loop.index }} lab={{ net }}}
{%- endfor %}
{%- endfor %}
