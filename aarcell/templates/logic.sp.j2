{% macro inverter(name, p, n) %}
.subckt {{ name }} A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XN Y A VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
.ends {{ name }}
{% endmacro %}

{% macro nand2(name, p, n) %}
.subckt {{ name }} A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XP2 Y B VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XN1 Y A X VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XN2 X B VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
.ends {{ name }}
{% endmacro %}

{% macro nor2(name, p, n) %}
.subckt {{ name }} A B Y VDD VSS
XP1 X A VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XP2 Y B X VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XN1 Y A VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XN2 Y B VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
.ends {{ name }}
{% endmacro %}

{% macro tgate(name, p, n) %}
.subckt {{ name }} A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XP A ENB B VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
.ends {{ name }}
{% endmacro %}

{% macro latch(name, p, n) %}
.subckt {{ name }} D EN Q QB VDD VSS
XPENABLE ENB EN VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XNENABLE ENB EN VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XPDATA P1 D VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XPPASS QB ENB P1 VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XNPASS QB EN N2 VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XNDATA N2 D VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XPKEEP P3 Q VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XPHOLD QB EN P3 VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XNHOLD QB ENB N4 VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XNKEEP N4 Q VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
XPOUT Q QB VDD VDD sky130_fd_pr__{{ p.model }} {{ p | mosfet }}
XNOUT Q QB VSS VSS sky130_fd_pr__{{ n.model }} {{ n | mosfet }}
.ends {{ name }}
{% endmacro %}

{% macro cell(name, ports, gates, instances, devices) %}
{% for gate in gates %}
{{ gate }}
{% endfor %}
.subckt {{ name }} {{ ports | join(" ") }}
{% for instance in instances %}
X{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.gate }}
{% endfor %}
{% for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} sky130_fd_pr__{{ device.model }} {{ device | mosfet }}
{% endfor %}
.ends {{ name }}
{% endmacro %}
