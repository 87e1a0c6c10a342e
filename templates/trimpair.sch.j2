{% extends "cell.sch.j2" %}
{% block title %}trimpair: ABBA input pair, W/L {{ width }}/{{ length }} in {{ fingers }} fingers per device, dummies tied to S{% endblock %}
