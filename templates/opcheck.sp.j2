{#- Operating-point check of trimbuf, shared by its testbenches #}

{#- starting points of the amplifier's nodes, as parameters that remember() sets from a checked point #}
{% macro nodesets(check) -%}
* Starting points of the amplifier's nodes. From scratch every operating point of the block takes dynamic gmin
* stepping, about 1,000 Newton iterations; started from a checked point of the same load and read level it
* takes about 25. The first operating point ignores these placeholder values.
.param{% for node in check.nodes %} {{ node.param }}={{ node.start }}{% endfor %}
{%- for node in check.nodes %}
.nodeset v({{ node.net }})={{ '{' }}{{ node.param }}{{ '}' }}
{%- endfor %}
{%- endmacro %}

{#- the tests of one operating point, leaving check_bad at 1 where any fails #}
{% macro tests(check) -%}
let check_span = v({{ check.top }}) - v({{ check.tail }})
let check_offset = v({{ check.out }}) - v({{ check.inp }})
let check_steps = vector({{ check.steps | length }})
{%- for low, high in check.steps %}
let check_steps[{{ loop.index0 }}] = v({{ high }}) - v({{ low }})
{%- endfor %}
let check_least = vecmin(check_steps)
let check_bad = (check_span lt {{ check.span_least }}) or (check_span gt {{ check.span_most }}) or (abs(check_offset) gt {{ check.offset_most }}) or (check_least le 0)
{%- endmacro %}

{#- the values that the tests judge, in one line of the log #}
{% macro values(check) -%}
TOP - S $&check_span V ({{ check.span_least }} V to {{ check.span_most }} V), OUT - INP $&check_offset V (at most {{ check.offset_most }} V either way), least tap step $&check_least V (above 0)
{%- endmacro %}

{#- check the point that the last op solved; on a miss solve it again without the direct Newton start, and on a
second miss stop the run with exit code 3 #}
{% macro checked(check, bench, where) -%}
{{ tests(check) }}
if check_bad
  echo "{{ bench }}: {{ where }}: the operating point misses its check, {{ values(check) }}; solving it again"
  option noopiter
  op
  option noopiter=0
  {{ tests(check) | indent(2) }}
  if check_bad
    echo "{{ bench }}: {{ where }}: no operating point that passes the check, {{ values(check) }}"
    quit 3
  end
  let check_count = $solved_again + 1
  set solved_again = "$&check_count"
end
{%- endmacro %}

{#- keep the amplifier's nodes of the last checked point as the start of the next ones #}
{% macro remember(check) -%}
{%- for node in check.nodes %}
let keep_{{ node.param }} = v({{ node.net }})
{%- endfor %}
{%- for node in check.nodes %}
alterparam {{ node.param }} = $&keep_{{ node.param }}
{%- endfor %}
* reset reads the deck again with the new parameters and drops every alter, which follow again
reset
{%- endmacro %}
