* integrator, the integration capacitor in {{ plates }} plates, its reset switch to VREF with halves of {{ half_units }} devices, an always-off pfet whose p+ diffusion balances the n+ diffusion on CAP, and {{ reference_units }} gate capacitors that hold VREF
.subckt integrator CAP VREF RST RSTB VDD VSS
{% for index in range(half_units) %}
XRESETN{{ index }} CAP RST VREF VSS sky130_fd_pr__{{ unit_n.model }} {{ unit_n | mosfet }}
{% endfor %}
{% for index in range(half_units) %}
XRESETP{{ index }} CAP RSTB VREF VDD sky130_fd_pr__{{ unit_p.model }} {{ unit_p | mosfet }}
{% endfor %}
XDUMMYN CAP RSTB CAP VSS sky130_fd_pr__{{ unit_n.model }} {{ unit_n | mosfet }}
XDUMMYP CAP RST CAP VDD sky130_fd_pr__{{ unit_p.model }} {{ unit_p | mosfet }}
XBALANCE CAP VDD CAP VDD sky130_fd_pr__{{ balance.model }} {{ balance | mosfet }}
{% for index in range(reference_units) %}
XREFERENCE{{ index }} VSS VREF VSS VSS sky130_fd_pr__{{ reference.model }} {{ reference | mosfet }}
{% endfor %}
{% for index in range(plates) %}
XPLATE{{ index }} CAP VSS sky130_fd_pr__{{ capacitor.model }} w={{ capacitor.w }} l={{ capacitor.l }}
{% endfor %}
.ends integrator
