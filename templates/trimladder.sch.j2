{% extends "cell.sch.j2" %}
{% block title %}trimladder: three-stage trim ladder of trimbuf, 4 + 4 + 4 bits through NAND2 predecoders and PMOS pass-gate trees, sizes from {{ source }}{% endblock %}
