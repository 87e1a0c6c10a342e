{% extends "cell.sch.j2" %}
{% block title %}bufcore: two-stage amplifier of trimbuf, folded-cascode first stage around trimpair, sizes from {{ source }}{% endblock %}
