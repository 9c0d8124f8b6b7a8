* integrator, the integration capacitor in {{ plates }} plates, its reset switch to VREF with halves of {{ half_units }} devices, and {{ reference_units }} gate capacitors that hold VREF
.subckt integrator CAP VREF RST RSTB VDD VSS
{% for index in range(half_units) %}
XRESETN{{ index }} CAP RST VREF VSS sky130_fd_pr__{{ unit_n.model }} w={{ unit_n.w }} l={{ unit_n.l }}
{% endfor %}
{% for index in range(half_units) %}
XRESETP{{ index }} CAP RSTB VREF VDD sky130_fd_pr__{{ unit_p.model }} w={{ unit_p.w }} l={{ unit_p.l }}
{% endfor %}
XDUMMYN CAP RSTB CAP VSS sky130_fd_pr__{{ unit_n.model }} w={{ unit_n.w }} l={{ unit_n.l }}
XDUMMYP CAP RST CAP VDD sky130_fd_pr__{{ unit_p.model }} w={{ unit_p.w }} l={{ unit_p.l }}
{% for index in range(reference_units) %}
XREFERENCE{{ index }} VSS VREF VSS VSS sky130_fd_pr__{{ reference.model }} w={{ reference.w }} l={{ reference.l }}
{% endfor %}
{% for index in range(plates) %}
XPLATE{{ index }} CAP VSS sky130_fd_pr__{{ capacitor.model }} w={{ capacitor.w }} l={{ capacitor.l }}
{% endfor %}
.ends integrator
