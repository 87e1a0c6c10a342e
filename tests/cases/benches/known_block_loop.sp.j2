{% extends "loop_trimbuf.sp.j2" %}
{% block circuit %}
{% include "known_loop_circuit.sp.j2" %}

{% include "known_check_circuit.sp.j2" %}
{% endblock %}
