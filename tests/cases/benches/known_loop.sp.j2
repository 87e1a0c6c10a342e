{% extends "loop.sp.j2" %}
{% block circuit %}
{% include "known_loop_circuit.sp.j2" %}
{% endblock %}
