{% macro counter(count_lead, edge) %}
Vcount count 0 PWL(0 {vdd} {tclk/2 - {{ (count_lead + edge) | spice }}} {vdd} {tclk/2 - {{ count_lead | spice }}} 0)
.model count_switch sw vt={vdd/2} ron=1 roff=1e15
{% endmacro %}
{% macro charge(node, source) %}
F{{ node }} 0 {{ node }} {{ source }} 1
C{{ node }} {{ node }} 0 1p
S{{ node }} {{ node }} 0 count 0 count_switch
{% endmacro %}
