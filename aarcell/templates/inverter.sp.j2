{% macro inverter(name, p, n) %}
.subckt {{ name }} A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__{{ p.model }} w={{ p.w }} l={{ p.l }}
XN Y A VSS VSS sky130_fd_pr__{{ n.model }} w={{ n.w }} l={{ n.l }}
.ends {{ name }}
{% endmacro %}
