* integrator, the integration capacitor in {{ plates }} plates and its reset switch to VREF
.subckt integrator CAP VREF RST RSTB VDD VSS
XRESETN CAP RST VREF VSS sky130_fd_pr__{{ reset_n.model }} w={{ reset_n.w }} l={{ reset_n.l }}
XRESETP CAP RSTB VREF VDD sky130_fd_pr__{{ reset_p.model }} w={{ reset_p.w }} l={{ reset_p.l }}
XDUMMYN CAP RSTB CAP VSS sky130_fd_pr__{{ dummy_n.model }} w={{ dummy_n.w }} l={{ dummy_n.l }}
XDUMMYP CAP RST CAP VDD sky130_fd_pr__{{ dummy_p.model }} w={{ dummy_p.w }} l={{ dummy_p.l }}
{% for index in range(plates) %}
XPLATE{{ index }} CAP VSS sky130_fd_pr__{{ capacitor.model }} w={{ capacitor.w }} l={{ capacitor.l }}
{% endfor %}
.ends integrator
