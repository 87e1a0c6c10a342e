* {{ device }} at {{ corner }}, L = {{ length }} um: gm/ID table sweep written by artrim tables
{%- for card in models %}
{{ card }}
{%- endfor %}
.temp {{ temperature }}

* device under test, source at ground
xm d g 0 b sky130_fd_pr__{{ device }} l={{ length }} w={{ width }} nf=1
vd d 0 0
vg g 0 0
vb b 0 0

.control
set filetype=binary
set appendwrite
save v(g) v(d) v(b){% for name in parameters %} @m.xm.msky130_fd_pr__{{ device }}[{{ name }}]{% endfor %}
{% for body in bodies %}
alter vb dc = {{ body }}
dc vg 0 {{ stop }} {{ step }} vd 0 {{ stop }} {{ step }}
write {{ raw }}
echo body bias {{ loop.index }} of {{ loop.length }} swept
{% endfor %}
echo "tables: done"
.endc
.end
