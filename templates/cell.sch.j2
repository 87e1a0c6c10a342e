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
{%- for device in devices %}
{%- set x = 160 * loop.index0 %}
C {sky130_fd_pr/{{ device.model }}.sym} {{ x }} 0 0 0 {name={{ device.name }}
L={{ device.length }}
W={{ device.width }}
nf=1
mult={{ device.count }}
model={{ device.model }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x - 20 }} 0 0 0 {name=l{{ loop.index }}g lab={{ device.gate }}}
C {devices/lab_pin.sym} {{ x + 20 }} 30 0 1 {name=l{{ loop.index }}d lab={{ device.drain }}}
C {devices/lab_pin.sym} {{ x + 20 }} -30 0 1 {name=l{{ loop.index }}s lab={{ device.source }}}
C {devices/lab_pin.sym} {{ x + 20 }} 0 0 1 {name=l{{ loop.index }}b lab={{ device.body }}}
{%- endfor %}
