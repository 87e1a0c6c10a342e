{% extends "cell.sch.j2" %}
{% block title %}nfetrow: nfet_01v8 test row, W/L {{ width }}/{{ length }} in {{ fingers }} fingers, dummies tied to S{% endblock %}
