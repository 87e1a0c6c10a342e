{% extends "supply.sp.j2" %}
{% block circuit %}
* known supply: VDD feeds a current that moves with the read level
VDD vdd 0 1.8
VINP inp 0 {{ levels[0].read }}
RINP inp 0 1meg
BDRAW vdd 0 I = {{ draw_current }} + {{ draw_slope }}*v(inp)

{% include "known_check_circuit.sp.j2" %}
{% endblock %}
