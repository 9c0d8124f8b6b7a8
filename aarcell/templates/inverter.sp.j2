{% import "logic.sp.j2" as logic %}
{% macro inverter(name, p, n) %}
{{ logic.inverter(name, p, n) }}
{%- endmacro %}
