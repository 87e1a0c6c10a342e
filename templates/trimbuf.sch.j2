{% extends "cell.sch.j2" %}
{% block title %}trimbuf: offset-trimmed read buffer, bufcore with its body trim from trimladder, sizes from {{ source }}{% endblock %}
