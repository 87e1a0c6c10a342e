v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
{#- pins on the left, 20 apart from the origin down, in the cell's port order #}
{%- set bottom = 20 * ports | length %}
L 4 -60 -20 60 -20 {}
L 4 -60 {{ bottom }} 60 {{ bottom }} {}
L 4 -60 -20 -60 {{ bottom }} {}
L 4 60 -20 60 {{ bottom }} {}
{%- for port in ports %}
{%- set y = 20 * loop.index0 %}
L 4 -80 {{ y }} -60 {{ y }} {}
B 5 -82.5 {{ y - 2.5 }} -77.5 {{ y + 2.5 }} {name={{ port }} dir=inout}
T {{ '{' }}{{ port }}{{ '}' }} -55 {{ y - 6 }} 0 0 0.15 0.15 {}
{%- endfor %}
T {@symname} -55 -45 0 0 0.2 0.2 {}
T {@name} -55 {{ bottom + 5 }} 0 0 0.2 0.2 {}
